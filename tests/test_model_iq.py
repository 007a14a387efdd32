"""Real-number model of HOLSA-IQ: known answers of the pair, its divider and its timing."""

import math

import numpy as np
import pytest

from holsa_meas import MeasurementError, model

IDEAL = {"gm": 10e-3, "g": 0.0, "c0": 0.0, "ch_p": 1e-12, "ch_n": 1e-12,
         "cr_a_p": 0.5e-12, "cr_b_p": 0.5e-12, "cr_a_n": 0.5e-12, "cr_b_n": 0.5e-12,
         "cb_p": 1e-12, "cb_n": 1e-12, "follower_gain": 0.9}

# Small CR and CB keep the ripple on X and the output's settling short
SMALL_BANKS = {**IDEAL, "ch_p": 2e-12, "ch_n": 2e-12, "cr_a_p": 0.1e-12, "cr_b_p": 0.1e-12,
               "cr_a_n": 0.1e-12, "cr_b_n": 0.1e-12, "cb_p": 0.1e-12, "cb_n": 0.1e-12,
               "follower_gain": 1.0}

IF = 3.125e6


def settled_magnitude(tmp_path, parameters):
    """|I + jQ| of the settled outputs per volt in, for an input at exactly the LO frequency."""
    time, outputs = model.run_iq(parameters, tmp_path, frequency=400e6, amplitude=1e-3,
                                 phase_deg=0.0, stop_ns=500.0)
    settled = time > 400e-9
    i, q = (float(np.mean((outp - outn)[settled])) for outp, outn in (outputs["i"], outputs["q"]))
    return math.hypot(i, q) / 1e-3


def figures(tmp_path, parameters, frequency=400e6 + IF, **settings):
    time, outputs = model.run_iq(parameters, tmp_path, frequency=frequency, amplitude=1e-3,
                                 stop_ns=650.0, **settings)
    return model.iq_figures(time, outputs, 300e-9, 1e-3)


def test_ideal_pair_gives_each_path_the_ideal_gain_over_root_two(tmp_path):
    # A 25% window's fundamental is 1/sqrt(2) of the 50% window's
    print("model: ideal I/Q pair at 3.125 MHz IF, tone above the LO")
    measured = figures(tmp_path, IDEAL)
    expected = 20 * math.log10(model.ideal_gain(IF, IDEAL["gm"], IDEAL["ch_p"], IDEAL["cr_a_p"],
                                                IDEAL["cb_p"], IDEAL["follower_gain"]) / math.sqrt(2))
    print(f"I {measured['gain_i_db']:.3f} dB, Q {measured['gain_q_db']:.3f} dB, expected {expected:.3f} dB, "
          f"Q at {measured['q_phase_deg']:.2f} deg, image rejection {measured['image_rejection_db']:.1f} dB")
    assert measured["gain_i_db"] == pytest.approx(expected, abs=0.1)
    assert measured["gain_q_db"] == pytest.approx(expected, abs=0.1)
    assert measured["q_phase_deg"] == pytest.approx(90.0, abs=1.0)
    assert measured["image_rejection_db"] > 40


def test_tone_below_the_lo_reads_as_the_image(tmp_path):
    measured = figures(tmp_path, IDEAL, frequency=400e6 - IF)
    print(f"Q at {measured['q_phase_deg']:.2f} deg, image rejection {measured['image_rejection_db']:.1f} dB")
    assert measured["q_phase_deg"] == pytest.approx(-90.0, abs=1.0)
    assert measured["image_rejection_db"] < -40


@pytest.mark.parametrize("g, c0", [(200e-6, 0.0), (0.0, 50e-15), (200e-6, 50e-15)])
def test_zero_if_gain_follows_the_conductance_estimate(tmp_path, g, c0):
    # Per X node 1/Reff = 2 fLO C0 + fs CR + G/2 and a shift of 2 fLO C0, which at
    # zero IF leaves sqrt(2)/pi gm Reff / |1 - j 2 fLO C0 Reff|. The estimate leaves
    # out the ripple on X and the part of each edge's charge that C0 keeps, which
    # raise the model by 2 to 3%. The single path's 4 fLO C0 + fs CR + G misses by
    # a third and more.
    print(f"model: I/Q pair at zero IF, G {g * 1e6:.0f} uS, C0 {c0 * 1e15:.0f} fF")
    parameters = {**SMALL_BANKS, "g": g, "c0": c0}
    measured = settled_magnitude(tmp_path, parameters)
    upper, lower = model.iq_sideband_gains(0.0, parameters["gm"], g, c0, parameters["ch_p"],
                                           parameters["cr_a_p"], parameters["cb_p"])
    single = math.sqrt(2) / math.pi * parameters["gm"] / (4 * 400e6 * c0 + 100e6 * parameters["cr_a_p"] + g)
    print(f"measured {measured:.3f}, estimate {upper:.3f}, single path's conductances {single:.3f}")
    assert upper == pytest.approx(lower)
    assert measured == pytest.approx(upper, rel=0.04)
    assert abs(measured / single - 1) > 0.3


def test_c0_shifts_the_baseband_response(tmp_path):
    # C0 carries each X node's charge to the other core's node a quarter period
    # later: per X node (CH + CR) dz/dt = -2 fLO C0 (1 - j) z with z = vI + j vQ.
    # The response moves up by 2 fLO C0 / (2 pi (CH + CR)), 12.7 MHz here, so a
    # tone 3.125 MHz below the LO (z at +IF) gains over one above it (z at -IF).
    print("model: upper and lower sideband with 150 fF of C0")
    parameters = {**IDEAL, "g": 80e-6, "c0": 150e-15, "follower_gain": 1.0}
    shift = 2 * 400e6 * parameters["c0"] / (2 * math.pi * (parameters["ch_p"] + parameters["cr_a_p"]))
    upper = figures(tmp_path / "upper", parameters)["gain_i_db"]
    lower = figures(tmp_path / "lower", parameters, frequency=400e6 - IF)["gain_i_db"]
    estimate = model.iq_sideband_gains(IF, parameters["gm"], parameters["g"], parameters["c0"],
                                       parameters["ch_p"], parameters["cr_a_p"], parameters["cb_p"])
    expected = 20 * math.log10(estimate[1] / estimate[0])
    print(f"shift {shift / 1e6:.1f} MHz; upper {upper:.3f} dB, lower {lower:.3f} dB, "
          f"difference {lower - upper:.3f} dB, expected {expected:.3f} dB")
    assert lower - upper == pytest.approx(expected, abs=0.1)
    assert expected > 0.9


def test_without_c0_the_sidebands_are_alike(tmp_path):
    parameters = {**IDEAL, "g": 80e-6}
    upper = figures(tmp_path / "upper", parameters)["gain_i_db"]
    lower = figures(tmp_path / "lower", parameters, frequency=400e6 - IF)["gain_i_db"]
    print(f"upper {upper:.3f} dB, lower {lower:.3f} dB")
    assert lower == pytest.approx(upper, abs=0.05)


def test_lo2x_duty_widens_the_i_windows(tmp_path):
    # At 55% duty the I windows are 27.5% of the period and the Q windows 22.5%.
    # Without G and C0 each path gains as its window's fundamental, sin(pi w / T),
    # and the window centres stay a quarter period apart.
    print("model: ideal I/Q pair, lo2x at 55% duty")
    measured = figures(tmp_path, IDEAL, duty=0.55)
    expected = 20 * math.log10(math.sin(0.275 * math.pi) / math.sin(0.225 * math.pi))
    print(f"I over Q {measured['gain_i_db'] - measured['gain_q_db']:.3f} dB, expected {expected:.3f} dB, "
          f"Q at {measured['q_phase_deg']:.2f} deg")
    assert measured["gain_i_db"] - measured["gain_q_db"] == pytest.approx(expected, abs=0.05)
    assert measured["q_phase_deg"] == pytest.approx(90.0, abs=1.0)


def test_phase_skew_is_a_quadrature_error(tmp_path):
    # The Q core's frame leads the I core's by a quarter LO period, 0.70 degrees
    # of a 3.125 MHz IF, so Q leads I by 89.30 degrees. 20 ps of delay on the Q
    # phases, inside a 30 ps dead time so that no two phases overlap, adds 2.88
    # degrees. With equal gains the image rejection is 20 log10(cot(e / 2)) for
    # a quadrature error e.
    print("model: ideal I/Q pair, Q phases 20 ps late")
    frame = 360 * IF * 0.625e-9
    for skew in (0.0, 0.02):
        measured = figures(tmp_path / f"skew{skew}", IDEAL, gap_ns=0.03, skew_ns=skew)
        error = 360 * skew / 2.5 - frame
        expected = 20 * math.log10(1 / math.tan(math.radians(abs(error)) / 2))
        print(f"skew {skew * 1e3:.0f} ps: Q at {measured['q_phase_deg']:.3f} deg, expected {90 + error:.3f}; "
              f"image rejection {measured['image_rejection_db']:.2f} dB, expected {expected:.2f} dB")
        assert measured["q_phase_deg"] == pytest.approx(90 + error, abs=0.1)
        assert measured["image_rejection_db"] == pytest.approx(expected, abs=0.5)


def test_q_core_takes_its_own_bank_timing(tmp_path):
    lossy = {**IDEAL, "g": 80e-6, "c0": 150e-15}
    alike = figures(tmp_path / "alike", lossy, break_ns=0.7, make_ns=1.2)
    given = figures(tmp_path / "given", lossy, break_ns=0.7, make_ns=1.2, break_q_ns=0.7, make_q_ns=1.2)
    earlier = figures(tmp_path / "earlier", lossy, break_ns=0.7, make_ns=1.2, break_q_ns=0.6, make_q_ns=1.05)
    print(f"Q at {alike['q_phase_deg']:.3f}, {given['q_phase_deg']:.3f} and {earlier['q_phase_deg']:.3f} deg")
    assert given == pytest.approx(alike, abs=1e-9)
    assert earlier["q_phase_deg"] != pytest.approx(alike["q_phase_deg"], abs=0.1)
    with pytest.raises(MeasurementError, match="go together"):
        model.run_iq(lossy, tmp_path, break_q_ns=0.6)


def test_out_of_range_divider_settings_fail(tmp_path):
    with pytest.raises(MeasurementError, match="duty"):
        model.run_iq(IDEAL, tmp_path, stop_ns=20.0, duty=0.8)
    with pytest.raises(MeasurementError, match="skew"):
        model.run_iq(IDEAL, tmp_path, stop_ns=20.0, skew_ns=0.4)
    with pytest.raises(MeasurementError, match="dead time"):
        model.run_iq(IDEAL, tmp_path, stop_ns=20.0, gap_ns=0.4)


def test_missing_parameter_fails_the_pair_too(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in IDEAL.items() if name != "gm"))
    with pytest.raises(MeasurementError, match="no value for gm"):
        model.run_iq(path, tmp_path)


def square(time, period, start, width, high=1.8):
    """Windows of the given width every period from start, with sharp edges."""
    return np.where(np.mod(time - start, period) < width, high, 0.0)


def test_iq_timing_reads_known_phases_and_banks():
    time = np.arange(0, 200e-9, 2e-12)
    period, gap = 2.5e-9, 14e-12
    # I windows 8 ps wider than Q, each phase rising gap after the one before falls
    wide, narrow = 0.625e-9 + 4e-12, 0.625e-9 - 4e-12
    starts = [0.0, wide, wide + narrow, 2 * wide + narrow]
    widths = [wide, narrow, wide, narrow]
    phases = [square(time, period, start + gap, width - gap) for start, width in zip(starts, widths)]
    # I banks after lo_0 rises: open 0.74 ns, close 1.2 ns; Q banks after lo_270 rises
    lo_0 = gap
    lo_270 = starts[3] + gap - period
    banks = [square(time, 20e-9, lo_0 + 1.2e-9, 10e-9 - 0.46e-9),
             square(time, 20e-9, lo_0 + 11.2e-9, 10e-9 - 0.46e-9),
             square(time, 20e-9, lo_270 + 1.05e-9, 10e-9 - 0.44e-9),
             square(time, 20e-9, lo_270 + 11.05e-9, 10e-9 - 0.44e-9)]
    timing = model.iq_timing(time, phases, banks, 0.9, 50e-9)
    print({name: value for name, value in timing.items() if name != "gaps"})
    assert timing["gap"] == pytest.approx(gap, abs=2e-12)
    assert timing["open"] == pytest.approx(0.74e-9, abs=4e-12)
    assert timing["close"] == pytest.approx(1.2e-9, abs=4e-12)
    assert timing["open_q"] == pytest.approx(0.61e-9, abs=4e-12)
    assert timing["close_q"] == pytest.approx(1.05e-9, abs=4e-12)
    assert timing["duty"] == pytest.approx(0.5 + 8e-12 / period, abs=0.001)
    with pytest.raises(MeasurementError, match="handovers"):
        model.phase_gaps(time, [phases[0], phases[0], phases[2], phases[3]], 0.9, 50e-9)
