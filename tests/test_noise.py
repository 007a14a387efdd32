"""Noise estimate: sampled switch densities, their shaping, and harmonic folding."""

import numpy as np
import pytest
from scipy import signal

from holsa_meas import noise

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
