"""I/Q conversion post: each path's gain and the image rejection."""

import numpy as np
import pytest

from holsa_meas import MeasurementError
from holsa_meas.conversion import image_rejection_db, main, measure_iq

VDD = 1.8
FRAME = 10e-9
START = 520e-9
IF = 3.125e6


def record_iq(gain_db=30.0, gain_error_db=0.0, phase_error_deg=0.0, offset=2e-3):
    """Outputs held as the single path's; Q leads I by 90 degrees plus the phase error."""
    time = np.arange(0, 900e-9, 20e-12)
    phase = np.mod(time, FRAME)
    sclk = np.where(phase < FRAME / 2, VDD, 0.0)
    held = np.floor((time - 4e-9) / FRAME) * FRAME
    amplitude = 1e-3 * 10 ** (gain_db / 20)
    angle = 2 * np.pi * IF * held
    wave_i = offset + amplitude * np.cos(angle)
    wave_q = -offset + amplitude * 10 ** (gain_error_db / 20) * np.cos(
        angle + np.radians(90 + phase_error_deg))
    outputs = {path: (1.0 + wave / 2, 1.0 - wave / 2) for path, wave in (("i", wave_i), ("q", wave_q))}
    return time, outputs, sclk


def textbook_db(gain_error_db, phase_error_deg):
    """Image rejection of an I/Q pair with the given gain ratio and phase error."""
    ratio = 10 ** (gain_error_db / 20)
    angle = np.radians(phase_error_deg)
    return 10 * np.log10((1 + 2 * ratio * np.cos(angle) + ratio ** 2)
                         / (1 - 2 * ratio * np.cos(angle) + ratio ** 2))


def test_gain_and_phase_errors_give_the_textbook_figure():
    for gain_error_db, phase_error_deg in ((0.1, 1.0), (0.5, 0.0), (0.0, 3.0), (-0.3, -2.0)):
        figures = measure_iq(*record_iq(30.0, gain_error_db, phase_error_deg), VDD, START, 1e-3)
        assert figures["image_rejection_db"] == pytest.approx(
            textbook_db(gain_error_db, phase_error_deg), abs=0.05)


def test_each_path_gain_and_the_weaker_one():
    figures = measure_iq(*record_iq(28.0, -0.4, 0.0), VDD, START, 1e-3)
    assert figures["gain_i_db"] == pytest.approx(28.0, abs=0.02)
    assert figures["gain_q_db"] == pytest.approx(27.6, abs=0.02)
    assert figures["gain_db"] == pytest.approx(27.6, abs=0.02)
    assert figures["offset_i_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["offset_q_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["q_phase_deg"] == pytest.approx(90.0, abs=0.01)


def test_swapping_i_and_q_swaps_the_sideband():
    time, outputs, sclk = record_iq(30.0, 0.1, 1.0)
    wanted = measure_iq(time, outputs, sclk, VDD, START, 1e-3)["image_rejection_db"]
    swapped = {"i": outputs["q"], "q": outputs["i"]}
    image = measure_iq(time, swapped, sclk, VDD, START, 1e-3)["image_rejection_db"]
    assert wanted > 30
    assert image == pytest.approx(-wanted, abs=0.01)


def test_matched_pair_has_no_image():
    assert image_rejection_db(1.0, 1j) == np.inf
    with pytest.raises(MeasurementError, match="no wanted"):
        image_rejection_db(1.0, -1j)


def test_unsettled_q_path_fails():
    time, outputs, sclk = record_iq()
    outp, outn = outputs["q"]
    drift = 3e-3 * (time - START) / 320e-9
    outputs["q"] = (outp + drift, outn + drift)
    with pytest.raises(MeasurementError, match="not settled"):
        measure_iq(time, outputs, sclk, VDD, START, 1e-3)


def test_missing_record_fails(tmp_path, capsys):
    assert main(["--iq", str(tmp_path / "absent.dat")]) == 1
    assert "not found" in capsys.readouterr().err


def test_record_without_q_outputs_fails(tmp_path, capsys):
    time, outputs, sclk = record_iq()
    path = tmp_path / "conversion.dat"
    np.savetxt(path, np.column_stack([time, *outputs["i"], sclk]),
               header=" time outp_i outn_i sclk", comments="")
    assert main(["--iq", str(path)]) == 1
    assert "no column outp_q" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "conversion.dat"
    path.write_text(" time outp_i outn_i outp_q outn_q sclk\n0 1 1 1 1 0\n1e-9 1 x 1 1 0\n")
    assert main(["--iq", str(path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_written_record_reads_back(tmp_path, capsys):
    time, outputs, sclk = record_iq(26.0, 0.2, 0.5)
    path = tmp_path / "conversion.dat"
    np.savetxt(path, np.column_stack([time, *outputs["i"], *outputs["q"], sclk]),
               header=" time outp_i outn_i outp_q outn_q sclk", comments="")
    assert main(["--iq", str(path)]) == 0
    out = capsys.readouterr().out
    assert "gain_db = 26.000" in out
    assert "gain_q_db = 26.200" in out
    assert "image_rejection_db = 38.19" in out
    assert textbook_db(0.2, 0.5) == pytest.approx(38.19, abs=0.01)
