"""Wake-up post: settling of the bias currents and the output common mode."""

import numpy as np
import pytest

from holsa_meas import MeasurementError
from holsa_meas.wakeup import CURRENTS, main, settle_time, wakeup_time

RELEASE = 20e-9
TIME = np.arange(0, 720e-9, 100e-12)
FRAME_TIMES = np.arange(30e-9, 720e-9 + 1e-12, 10e-9)


def settling(start, final, tau, time=TIME):
    after = np.clip(time - RELEASE, 0, None)
    return final + (start - final) * np.exp(-after / tau)


def traces(tau_p=30e-9, tau_n=30e-9, tau_cm=40e-9):
    currents = {
        "mp_in_p": settling(0.0, -1.0e-3, tau_p),
        "mp_in_n": settling(0.0, -1.0e-3, tau_p),
        "mn_in_p": settling(0.0, 1.0e-3, tau_n),
        "mn_in_n": settling(0.0, 1.0e-3, tau_n),
    }
    return currents, settling(0.0, 1.1, tau_cm)


def frame_answer(tau):
    """End of the first 10 ns frame, after release, whose mean lies within 1% of final."""
    for end in np.arange(10e-9, 700e-9, 10e-9):
        if tau / 10e-9 * (np.exp(-(end - 10e-9) / tau) - np.exp(-end / tau)) <= 0.01:
            return end
    raise AssertionError("no frame settles")


def test_known_settling_time():
    # 0.8 (1 - exp(-t / 30 ns)) is within 1% from 138.2 ns, so at the frame ending 140 ns
    measured = settle_time(FRAME_TIMES, settling(0.0, 0.8, 30e-9, FRAME_TIMES), RELEASE, "wave")
    assert measured == pytest.approx(140e-9, abs=1e-12)


def test_known_wakeup_of_a_current():
    currents, common_mode = traces(tau_p=50e-9, tau_n=20e-9, tau_cm=20e-9)
    worst, parts = wakeup_time(TIME, currents, common_mode, RELEASE)
    assert worst == parts["mp_in_p"] == parts["mp_in_n"]
    assert worst == pytest.approx(frame_answer(50e-9), abs=1e-12)
    assert parts["mn_in_p"] == pytest.approx(frame_answer(20e-9), abs=1e-12)


def test_worst_current_in_both_orders():
    slow_p, parts_p = wakeup_time(TIME, *traces(tau_p=60e-9, tau_n=20e-9, tau_cm=20e-9), RELEASE)
    slow_n, parts_n = wakeup_time(TIME, *traces(tau_p=20e-9, tau_n=60e-9, tau_cm=20e-9), RELEASE)
    assert slow_p == parts_p["mp_in_p"] > parts_p["mn_in_p"]
    assert slow_n == parts_n["mn_in_n"] > parts_n["mp_in_n"]


def test_one_half_slower_than_the_other():
    currents, common_mode = traces(tau_p=10e-9, tau_n=10e-9, tau_cm=10e-9)
    currents["mn_in_n"] = settling(0.0, 1.0e-3, 70e-9)
    worst, parts = wakeup_time(TIME, currents, common_mode, RELEASE)
    assert worst == parts["mn_in_n"] > parts["mn_in_p"]


def test_common_mode_against_current_in_both_orders():
    slow_cm, parts_cm = wakeup_time(TIME, *traces(tau_p=10e-9, tau_n=10e-9, tau_cm=60e-9), RELEASE)
    slow_i, parts_i = wakeup_time(TIME, *traces(tau_p=60e-9, tau_n=10e-9, tau_cm=10e-9), RELEASE)
    assert slow_cm == parts_cm["out_cm"] > parts_cm["mp_in_p"]
    assert slow_i == parts_i["mp_in_p"] > parts_i["out_cm"]
    assert parts_cm["out_cm"] == pytest.approx(frame_answer(60e-9), abs=1e-12)


def test_dead_nmos_bias_fails():
    currents, common_mode = traces()
    currents["mn_in_p"] = np.full_like(TIME, 2e-9)
    with pytest.raises(MeasurementError, match="mn_in_p .*dead"):
        wakeup_time(TIME, currents, common_mode, RELEASE)


def test_bias_that_never_moves_fails():
    currents, common_mode = traces()
    currents["mp_in_n"] = np.full_like(TIME, -1.0e-3)
    with pytest.raises(MeasurementError, match="mp_in_n never left"):
        wakeup_time(TIME, currents, common_mode, RELEASE)


def test_drifting_trace_fails():
    currents, common_mode = traces()
    currents["mn_in_n"] = currents["mn_in_n"] * (1 + 0.05 * TIME / TIME[-1])
    with pytest.raises(MeasurementError, match="mn_in_n drifts"):
        wakeup_time(TIME, currents, common_mode, RELEASE)


def test_ringing_trace_fails():
    currents, common_mode = traces()
    ringing = 1 + 0.03 * np.sin(2 * np.pi * 50e6 * TIME)
    currents["mp_in_p"] = currents["mp_in_p"] * ringing
    with pytest.raises(MeasurementError, match="mp_in_p never enters"):
        wakeup_time(TIME, currents, common_mode, RELEASE)


def test_ripple_within_a_frame_is_averaged():
    currents, common_mode = traces()
    quiet, _ = wakeup_time(TIME, currents, common_mode, RELEASE)
    ripple = 1 + 0.2 * np.sin(2 * np.pi * 400e6 * TIME)
    currents = {name: current * ripple for name, current in currents.items()}
    assert wakeup_time(TIME, currents, common_mode, RELEASE)[0] == pytest.approx(quiet, abs=1e-12)


def test_undriven_outputs_fail():
    currents, _ = traces()
    with pytest.raises(MeasurementError, match="not driven"):
        wakeup_time(TIME, currents, np.full_like(TIME, 0.01), RELEASE)


def write_record(path, currents, common_mode, names=(*CURRENTS, "out_p", "out_n")):
    data = np.column_stack([TIME, *currents.values(), common_mode + 0.01, common_mode - 0.01])
    np.savetxt(path, data, header=" time " + " ".join(names), comments="")


def test_record_reads_back(tmp_path, capsys):
    path = tmp_path / "wakeup.dat"
    write_record(path, *traces(tau_p=40e-9))
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "time_mp_in_p_ns = " in out
    worst = float(out.split("time_ns = ")[1])
    assert worst == pytest.approx(frame_answer(40e-9) * 1e9, abs=0.05)


def test_missing_record_fails(tmp_path, capsys):
    assert main([str(tmp_path / "wakeup.dat")]) == 1
    assert "not found" in capsys.readouterr().err


def test_record_without_a_current_fails(tmp_path, capsys):
    path = tmp_path / "wakeup.dat"
    currents, common_mode = traces()
    write_record(path, currents, common_mode, names=("mp_in_p", "mp_in_n", "mn_in_p", "gate_n", "out_p", "out_n"))
    assert main([str(path)]) == 1
    assert "no column mn_in_n" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path, capsys):
    path = tmp_path / "wakeup.dat"
    write_record(path, *traces())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e-", "e-x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert main([str(path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_slower_q_outputs_set_the_iq_time(tmp_path, capsys):
    path = tmp_path / "wakeup.dat"
    currents, common_i = traces(tau_cm=30e-9)
    common_q = settling(0.0, 1.1, 50e-9)
    data = np.column_stack([TIME, *currents.values(), common_i + 0.01, common_i - 0.01,
                            common_q + 0.01, common_q - 0.01])
    names = (*CURRENTS, "out_p_i", "out_n_i", "out_p_q", "out_n_q")
    np.savetxt(path, data, header=" time " + " ".join(names), comments="")
    assert main(["--iq", str(path)]) == 0
    out = capsys.readouterr().out
    assert "time_out_cm_i_ns = " in out
    worst = float(out.split("time_ns = ")[1])
    assert worst == pytest.approx(frame_answer(50e-9) * 1e9, abs=0.05)


def test_iq_record_without_q_outputs_fails(tmp_path, capsys):
    path = tmp_path / "wakeup.dat"
    write_record(path, *traces(), names=(*CURRENTS, "out_p_i", "out_n_i"))
    assert main(["--iq", str(path)]) == 1
    assert "no column out_p_q" in capsys.readouterr().err


def test_undriven_q_outputs_fail():
    currents, common_mode = traces()
    with pytest.raises(MeasurementError, match="out_cm_q ends"):
        wakeup_time(TIME, currents, {"out_cm_i": common_mode, "out_cm_q": np.full_like(TIME, 0.01)},
                    RELEASE)
