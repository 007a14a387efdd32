"""Wake-up post: settling time, worst of the proxies, dead and drifting traces."""

import numpy as np
import pytest

from holsa_meas import MeasurementError
from holsa_meas.wakeup import main, settle_time, wakeup_time

VDD = 1.8
RELEASE = 20e-9
TIME = np.arange(0, 1.5e-6, 100e-12)


def settling(start, final, tau):
    after = np.clip(TIME - RELEASE, 0, None)
    return final + (start - final) * np.exp(-after / tau)


def proxies(tau_p=30e-9, tau_n=30e-9, tau_cm=40e-9):
    gate_p = settling(VDD, 1.0, tau_p)
    gate_n = settling(0.0, 0.8, tau_n)
    common_mode = settling(0.0, 1.1, tau_cm)
    return gate_p, gate_n, common_mode


def test_known_settling_time():
    band = 1.3e-3
    expected = 30e-9 * np.log(0.8 / band)
    measured, final = settle_time(TIME, settling(0.0, 0.8, 30e-9), band, RELEASE)
    assert measured == pytest.approx(expected, abs=0.2e-9)
    assert final == pytest.approx(0.8, abs=1e-6)


def test_worst_proxy_in_both_orders():
    slow_p, parts_p = wakeup_time(TIME, *proxies(tau_p=60e-9, tau_n=20e-9), VDD, RELEASE)
    slow_n, parts_n = wakeup_time(TIME, *proxies(tau_p=20e-9, tau_n=60e-9), VDD, RELEASE)
    assert slow_p == parts_p["gate_p"] > parts_p["gate_n"]
    assert slow_n == parts_n["gate_n"] > parts_n["gate_p"]
    assert slow_p == pytest.approx(60e-9 * np.log(0.8 / 1.3e-3), abs=0.3e-9)


def test_common_mode_counts_by_frame():
    worst, parts = wakeup_time(TIME, *proxies(tau_p=5e-9, tau_n=5e-9, tau_cm=60e-9), VDD, RELEASE)
    assert worst == parts["out_cm"]
    assert parts["out_cm"] == pytest.approx(60e-9 * np.log(100), abs=15e-9)


def test_dead_nmos_bias_fails():
    gate_p, _, common_mode = proxies()
    dead = np.full_like(TIME, 0.02)
    dead[TIME < RELEASE] = 0.0
    with pytest.raises(MeasurementError, match="dead"):
        wakeup_time(TIME, gate_p, dead, common_mode, VDD, RELEASE)


def test_bias_that_never_moves_fails():
    gate_p, _, common_mode = proxies()
    flat = np.full_like(TIME, 0.8)
    with pytest.raises(MeasurementError, match="never left"):
        wakeup_time(TIME, gate_p, flat, common_mode, VDD, RELEASE)


def test_drifting_trace_fails():
    gate_p, gate_n, common_mode = proxies()
    drifting = gate_n + 20e-3 * TIME / TIME[-1]
    with pytest.raises(MeasurementError, match="drifts"):
        wakeup_time(TIME, gate_p, drifting, common_mode, VDD, RELEASE)


def test_ringing_trace_fails():
    gate_p, gate_n, common_mode = proxies()
    ringing = gate_n + 5e-3 * np.sin(2 * np.pi * 50e6 * TIME)
    with pytest.raises(MeasurementError, match="never enters"):
        wakeup_time(TIME, gate_p, ringing, common_mode, VDD, RELEASE)


def test_missing_record_fails(tmp_path, capsys):
    assert main([str(tmp_path / "wakeup.dat")]) == 1
    assert "not found" in capsys.readouterr().err


def test_record_reads_back(tmp_path, capsys):
    gate_p, gate_n, common_mode = proxies()
    path = tmp_path / "wakeup.dat"
    data = np.column_stack([TIME, gate_p, gate_n, common_mode + 0.01, common_mode - 0.01])
    np.savetxt(path, data, header=" time gate_p gate_n out_p out_n", comments="")
    assert main([str(path)]) == 0
    assert "time_ns = " in capsys.readouterr().out
