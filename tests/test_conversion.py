"""Conversion post: gain, offset, sample edge and settling."""

from pathlib import Path

import numpy as np
import pytest

from holsa_meas import MeasurementError
from holsa_meas.conversion import main, measure
from holsa_meas.records import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
FRAME = 10e-9
START = 520e-9


def record(gain_db=30.0, offset=4e-3, drift=0.0, glitch=0.0):
    """A record held during each hold interval and disturbed while CB is dumped."""
    time = np.arange(0, 900e-9, 20e-12)
    phase = np.mod(time, FRAME)
    sclk = np.where(phase < FRAME / 2, VDD, 0.0)
    held = np.floor((time - 4e-9) / FRAME) * FRAME
    amplitude = 1e-3 * 10 ** (gain_db / 20)
    differential = offset + amplitude * np.sin(2 * np.pi * 3.125e6 * held)
    dumping = (phase > 2.5e-9) & (phase < 5.5e-9)
    differential = differential + glitch * dumping
    common = 1.0 + drift * (time - START) / 320e-9
    return time, common + differential / 2, common - differential / 2, sclk


def test_known_gain_and_offset():
    gain_db, offset_mv, drift_mv = measure(*record(30.0, 4e-3), VDD, START, 1e-3)
    assert gain_db == pytest.approx(30.0, abs=0.05)
    assert offset_mv == pytest.approx(4.0, abs=0.01)
    assert drift_mv < 0.01


def test_factor_of_two_in_amplitude_shows():
    low, _, _ = measure(*record(24.0), VDD, START, 1e-3)
    high, _, _ = measure(*record(30.0), VDD, START, 1e-3)
    assert high - low == pytest.approx(6.0, abs=0.05)


def test_swapped_outputs_flip_the_offset():
    time, outp, outn, sclk = record(30.0, 4e-3)
    _, offset_mv, _ = measure(time, outn, outp, sclk, VDD, START, 1e-3)
    assert offset_mv == pytest.approx(-4.0, abs=0.01)


def test_samples_on_the_rising_edge_only():
    clean = measure(*record(30.0, 4e-3), VDD, START, 1e-3)
    disturbed = measure(*record(30.0, 4e-3, glitch=0.1), VDD, START, 1e-3)
    assert disturbed == pytest.approx(clean, abs=1e-6)
    time, outp, outn, sclk = record(30.0, 4e-3, glitch=0.1)
    inverted = measure(time, outp, outn, VDD - sclk, VDD, START, 1e-3)
    assert inverted[1] == pytest.approx(104.0, abs=0.5)


def test_unsettled_record_fails():
    with pytest.raises(MeasurementError, match="not settled"):
        measure(*record(drift=3e-3), VDD, START, 1e-3)


def test_drift_in_both_directions_fails():
    with pytest.raises(MeasurementError):
        measure(*record(drift=-3e-3), VDD, START, 1e-3)


def test_too_few_edges_fails():
    time, outp, outn, sclk = record()
    with pytest.raises(MeasurementError, match="edges"):
        measure(time, outp, outn, np.zeros_like(sclk), VDD, START, 1e-3)


def test_missing_record_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.dat")]) == 1
    assert "not found" in capsys.readouterr().err


def test_garbled_record_fails(capsys):
    assert main([str(CASES / "garbled_conversion.dat")]) == 1
    assert "garbled" in capsys.readouterr().err


def test_record_without_sample_clock_fails():
    with pytest.raises(MeasurementError, match="no column sclk"):
        read_wrdata(CASES / "no_sclk_conversion.dat", ["outp", "outn", "sclk"])


def test_written_record_reads_back(tmp_path, capsys):
    time, outp, outn, sclk = record(27.5, -2e-3)
    path = tmp_path / "conversion.dat"
    header = " time outp outn sclk"
    np.savetxt(path, np.column_stack([time, outp, outn, sclk]), header=header, comments="")
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "gain_db = 27.5" in out
    assert "offset_mv = -2.000" in out
