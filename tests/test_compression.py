"""Compression point and results file"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_compression  # noqa: E402
from run_compression import (COLUMNS, CompressionError, analyse, compression_point,  # noqa: E402
                             read_results)


def soft_limit(amplitudes, small_signal_db=28.0, corner=0.01):
    """Gain of a limiter whose 1 dB point lies at a known input."""
    knee = corner / np.sqrt(10 ** 0.1 - 1)
    return small_signal_db - 10 * np.log10(1 + (np.asarray(amplitudes) / knee) ** 2)


def write(path, rows, columns=COLUMNS):
    lines = [",".join(columns)] + [",".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def row(bench, amplitude, status="ok", gain="28.5", reason=""):
    return [bench, amplitude, status, gain, "0.0266", "0.28", "0.16", "2.1", "extracted",
            "abc1234", reason]


def test_known_point_on_a_dense_sweep():
    amplitudes = np.geomspace(1e-4, 0.1, 60)
    point, small_signal = compression_point(amplitudes, soft_limit(amplitudes))
    assert small_signal == pytest.approx(28.0, abs=1e-3)
    assert point == pytest.approx(0.01, rel=0.01)


def test_straight_line_interpolates_exactly():
    point, _ = compression_point([1e-3, 10e-3, 100e-3], [30.0, 29.5, 27.5])
    assert point == pytest.approx(10e-3 * 10 ** 0.25, rel=1e-9)


def test_order_of_the_sweep_does_not_matter():
    amplitudes = np.geomspace(1e-3, 0.1, 9)
    gains = soft_limit(amplitudes)
    order = [4, 0, 8, 2, 6, 1, 7, 3, 5]
    assert compression_point(amplitudes[order], gains[order]) == \
        pytest.approx(compression_point(amplitudes, gains))


def test_first_crossing_is_taken():
    point, _ = compression_point([1e-3, 2e-3, 4e-3, 8e-3], [20.0, 18.0, 19.5, 15.0])
    assert 1e-3 < point < 2e-3


def test_no_compression_within_the_sweep_gives_none():
    point, small_signal = compression_point([1e-3, 3e-3, 10e-3], [28.0, 27.8, 27.2])
    assert point is None
    assert small_signal == 28.0


def test_too_few_or_bad_points_fail():
    with pytest.raises(CompressionError):
        compression_point([1e-3], [28.0])
    with pytest.raises(CompressionError):
        compression_point([1e-3, 0.0], [28.0, 20.0])
    with pytest.raises(CompressionError):
        compression_point([1e-3, 2e-3], [28.0, float("nan")])
    with pytest.raises(CompressionError):
        compression_point([1e-3, 1e-3, 2e-3], [28.0, 28.0, 20.0])


def test_results_file_is_read_sorted(tmp_path):
    path = write(tmp_path / "results.csv", [
        row("conversion_30mv", "0.03", gain="24.6"),
        row("conversion_1mv", "0.001"),
        row("conversion_60mv", "0.06", status="failed", gain="",
            reason="output common mode moves 1.20 mV across the window: not settled"),
    ])
    rows = read_results(path)
    assert [entry["amplitude_v"] for entry in rows] == [0.001, 0.03, 0.06]
    assert rows[1]["gain_db"] == 24.6
    assert rows[2]["status"] == "failed"


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(CompressionError, match="missing"):
        read_results(tmp_path / "results.csv")


def test_garbled_results_file_fails(tmp_path):
    with pytest.raises(CompressionError):
        read_results(write(tmp_path / "empty.csv", []))
    with pytest.raises(CompressionError):
        read_results(write(tmp_path / "columns.csv", [row("conversion_1mv", "0.001")],
                           columns=COLUMNS[:-2]))
    with pytest.raises(CompressionError):
        read_results(write(tmp_path / "gain.csv", [row("conversion_1mv", "0.001", gain="n/a")]))
    with pytest.raises(CompressionError):
        read_results(write(tmp_path / "reason.csv",
                           [row("conversion_1mv", "0.001", status="failed", gain="")]))
    (tmp_path / "binary.csv").write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(CompressionError):
        read_results(tmp_path / "binary.csv")


def test_failed_small_signal_run_leaves_no_reference(tmp_path):
    rows = read_results(write(tmp_path / "results.csv", [
        row("conversion_1mv", "0.001", status="failed", gain="", reason="signoff exit 1: crash"),
        row("conversion_10mv", "0.01", gain="28.0"),
        row("conversion_30mv", "0.03", gain="24.6"),
    ]))
    with pytest.raises(CompressionError, match="small-signal"):
        analyse(rows)


class Usage:
    ru_utime = 90.0
    ru_stime = 6.0


def finished_run(tmp_path, monkeypatch, exit_code, post, core_heading):
    monkeypatch.setattr(run_compression, "OUT", tmp_path / "out")
    job = run_compression.Run("conversion_60mv", 0.06, "abc1234")
    job.folder = tmp_path / "run"
    job.folder.mkdir()
    (job.folder / "post.log").write_text(post)
    (job.folder / "cells.spice").write_text(f"* The cells of bench conversion_60mv\n{core_heading}\n")
    job.log.parent.mkdir(parents=True)
    job.handle = open(job.log, "w")
    job.handle.write("conversion_60mv tt: active_mw=8.4\n")
    job.finish(exit_code << 8, Usage())
    return job.row


def test_failed_post_is_recorded_with_its_reason(tmp_path, monkeypatch):
    row = finished_run(tmp_path, monkeypatch, 1,
                       "conversion post: output common mode moves 1.20 mV across the window: "
                       "not settled\n", "* holsa_sc_core, extracted by Magic")
    assert row["status"] == "failed"
    assert "not settled" in row["reason"]
    assert "gain_db" not in row
    assert row["cpu_min"] == "1.60"


def test_schematic_core_is_refused(tmp_path, monkeypatch):
    row = finished_run(tmp_path, monkeypatch, 0,
                       "gain_db = 28.5\noffset_mv = 0.3\ncm_drift_mv = 0.2\n", "* holsa_sc_core")
    assert row["status"] == "failed"
    assert "schematic" in row["reason"]


def test_passed_run_gives_its_figures(tmp_path, monkeypatch):
    row = finished_run(tmp_path, monkeypatch, 0,
                       "gain_db = 20.0\noffset_mv = 0.3\ncm_drift_mv = 0.2\n",
                       "* holsa_sc_core, extracted by Magic")
    assert row["status"] == "ok"
    assert float(row["output_v"]) == pytest.approx(0.6)


def test_report_without_results_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_compression, "RESULTS", tmp_path / "results.csv")
    monkeypatch.setattr(sys, "argv", ["run_compression.py", "--report"])
    assert run_compression.main() == 1
    assert "missing" in capsys.readouterr().err
