"""Noise estimate: sampled switch densities, their shaping, and harmonic folding."""

import numpy as np
import pytest
from scipy import signal

from holsa_meas import MeasurementError, noise

K = 1.380649e-23
FS = 100e6


def test_output_part_density_matches_section_3_1():
    # variance kT CR / (CB (CR + CB)) spread over fs/2, one-sided
    cr, cb, temperature = 0.5e-12, 1e-12, 300.0
    variance = K * temperature * cr / (cb * (cr + cb))
    assert noise.output_part_density(temperature, FS, cr, cb) == pytest.approx(2 * variance / FS, rel=1e-9, abs=0)
    assert noise.output_part_density(temperature, FS, cr, cb) == pytest.approx(2.761e-17, rel=1e-3, abs=0)


def test_input_part_density_matches_section_3_2():
    ch, cr, temperature = 1e-12, 0.5e-12, 233.15
    variance = K * temperature * ch / (cr * (ch + cr))
    assert noise.input_part_density(temperature, FS, ch, cr) == pytest.approx(2 * variance / FS, rel=1e-9, abs=0)


def test_density_scales_inversely_with_capacitance():
    small = noise.output_part_density(300, FS, 0.25e-12, 0.5e-12)
    large = noise.output_part_density(300, FS, 0.5e-12, 1e-12)
    assert small == pytest.approx(2 * large, rel=1e-9, abs=0)


def test_output_shaping_matches_a_simulated_recursion():
    # white samples through v[n] = a v[n-1] + e[n], a = CB/(CR+CB)
    cr, cb = 0.5e-12, 1e-12
    rng = np.random.default_rng(7)
    samples = rng.standard_normal(2 ** 18)
    held = signal.lfilter([1.0], [1.0, -cb / (cr + cb)], samples)
    frequencies, density = signal.welch(held, fs=FS, nperseg=4096)
    low = (frequencies > 0.5e6) & (frequencies < 2e6)
    expected = 2 / FS * noise.iir_output_part(1e6, FS, cr, cb)
    assert np.mean(density[low]) == pytest.approx(expected, rel=0.1, abs=0)


def test_input_shaping_is_the_output_shaping_times_the_share():
    cr, cb = 0.5e-12, 1e-12
    ratio = noise.iir_input_part(1e6, FS, cr, cb) / noise.iir_output_part(1e6, FS, cr, cb)
    assert ratio == pytest.approx((cr / (cr + cb)) ** 2)


def test_folding_weights_odd_harmonics_by_one_over_n_squared():
    source = np.array([1.0, 1.0, 1.0])
    noiseless = noise.folded_noise_factor(np.zeros(3), source)
    assert noiseless == pytest.approx(1 + 1 / 9 + 1 / 25)
    only_third = noise.folded_noise_factor(np.array([0.0, 9.0, 0.0]), source)
    assert only_third - noiseless == pytest.approx(1.0)


def test_conversion_gain_of_the_plan_budget():
    # 15 mS, C0 100 fF, CR 0.5 pF, G 20 uS: (2/pi) gm Reff = 32.4 dB at DC
    gain = noise.conversion_gain(1e3, 15e-3, 100e-15, 20e-6, 1e-12, 0.5e-12, 1e-12)
    assert 20 * np.log10(gain) == pytest.approx(32.4, abs=0.05)
    droop = noise.conversion_gain(3.125e6, 15e-3, 100e-15, 20e-6, 1e-12, 0.5e-12, 1e-12) / gain
    assert 20 * np.log10(droop) == pytest.approx(-0.9, abs=0.1)


def test_iq_conversion_gain_of_the_plan_arithmetic():
    # 15 mS, C0 100 fF, CR 0.5 pF, G 20 uS: 1/Reff = 80 + 50 + 10 uS, so Reff = 7.143 kohm,
    # and C0 moves the response by 2 fLO C0 Reff = 0.571 of its bandwidth
    upper, lower = noise.conversion_gain_iq(1e3, 15e-3, 100e-15, 20e-6, 1e-12, 0.5e-12, 1e-12)
    assert upper == pytest.approx(lower, rel=1e-3)
    expected = 2 / np.pi / np.sqrt(2) * 15e-3 * 7142.86 / np.sqrt(1 + 0.5714 ** 2)
    assert upper == pytest.approx(expected, rel=1e-3)
    assert 20 * np.log10(upper) == pytest.approx(32.44, abs=0.02)

    # the lower sideband peaks where 2 pi f (CH + CR) = 2 fLO C0, at 8.49 MHz
    peak = 80e-6 / (2 * np.pi * 1.5e-12)
    upper, lower = noise.conversion_gain_iq(peak, 15e-3, 100e-15, 20e-6, 1e-12, 0.5e-12, 1e-12)
    z1 = np.exp(-2j * np.pi * peak / 100e6)
    dump = abs(0.5e-12 / (0.5e-12 + 1e-12 * (1 - z1)))
    assert lower == pytest.approx(2 / np.pi / np.sqrt(2) * 15e-3 * 7142.86 * dump, rel=1e-3)
    assert upper == pytest.approx(lower / np.sqrt(1 + (2 * 0.5714) ** 2), rel=1e-3)


def test_switch_noise_sums_the_sides():
    side = (1e-12, 0.5e-12, 1e-12)
    single = noise.side_noise(1e6, 300.0, FS, *side)
    assert noise.switch_noise(1e6, 300.0, FS, [side, side]) == pytest.approx(2 * single)
    smaller = (1e-12, 0.25e-12, 0.5e-12)
    assert noise.switch_noise(1e6, 300.0, FS, [side, smaller]) == pytest.approx(
        single + noise.side_noise(1e6, 300.0, FS, *smaller))


def test_noiseless_mixer_reads_0_db():
    parts = noise.noise_parts(np.zeros(1), np.array([1e-20]), 0.0, 0.0, 20.0)
    assert noise.noise_figure_db(parts) == pytest.approx(0.0, abs=1e-12)


def test_switch_noise_equal_to_both_sidebands_of_source_reads_3_db():
    gain = 17.8
    both_sidebands = 2 * 4 * K * 290.0 * 50.0 * gain ** 2
    parts = noise.noise_parts(np.zeros(1), np.array([1e-20]), both_sidebands, 0.0, gain)
    assert parts["switches"] == pytest.approx(1.0)
    assert noise.noise_figure_db(parts) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_every_part_is_referred_to_the_same_source_noise():
    # amplifier noise equal to the source's at the fundamental weighs as much as
    # switch or follower noise equal to the source's two-sideband noise on CB
    gain = 17.8
    both_sidebands = noise.two_sideband_source(gain)
    parts = noise.noise_parts(np.array([1e-20]), np.array([1e-20]), both_sidebands, both_sidebands, gain)
    assert parts == pytest.approx({"amplifier": 1.0, "switches": 1.0, "follower": 1.0})
    assert noise.noise_figure_db(parts) == pytest.approx(10 * np.log10(4), abs=1e-9)


def admittances(ch=1.0e-12, cr_a=0.5e-12, cr_b=0.5e-12, cb=1.0e-12, ta=10e-15, frequency=1e6):
    omega = 2 * np.pi * frequency
    side = {
        "cb_{}_idle": 1j * omega * cb,
        "cb_{}_dump_a": 1j * omega * (cb + cr_a),
        "cb_{}_dump_b": 1j * omega * (cb + cr_b),
        "ta_{}_idle": 1j * omega * ta,
        "ta_{}_lo": 1j * omega * (ta + ch),
    }
    return {key.format(name): value for name in ("p", "n") for key, value in side.items()}


def test_core_capacitances_from_port_admittances():
    sides = noise.core_capacitances(admittances(ch=1.1e-12, cr_a=0.55e-12, cr_b=0.65e-12, cb=1.2e-12), 1e6)
    for side in ("p", "n"):
        assert sides[side] == pytest.approx((1.1e-12, 0.6e-12, 1.2e-12), rel=1e-9)


def test_core_capacitances_keep_each_side():
    values = admittances()
    values["cb_n_idle"] *= 0.5
    values["cb_n_dump_a"] -= values["cb_p_idle"] * 0.5
    values["cb_n_dump_b"] -= values["cb_p_idle"] * 0.5
    sides = noise.core_capacitances(values, 1e6)
    assert sides["p"] == pytest.approx((1e-12, 0.5e-12, 1e-12), rel=1e-9)
    assert sides["n"] == pytest.approx((1e-12, 0.5e-12, 0.5e-12), rel=1e-9)


def test_unconnected_bank_fails():
    values = admittances()
    values["cb_p_dump_b"] = values["cb_p_idle"]
    with pytest.raises(MeasurementError, match="CR bank B of side p"):
        noise.core_capacitances(values, 1e6)


def test_missing_admittance_fails():
    values = admittances()
    del values["ta_n_lo"]
    with pytest.raises(MeasurementError, match="ta_n_lo"):
        noise.core_capacitances(values, 1e6)


def test_garbled_admittance_fails():
    values = admittances()
    values["cb_p_idle"] = complex(0, float("nan"))
    with pytest.raises(MeasurementError, match="not a number"):
        noise.core_capacitances(values, 1e6)
