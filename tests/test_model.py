"""Real-number model: known answers, a swapped LO and bad parameter files."""

import math

import numpy as np
import pytest

from holsa_meas import MeasurementError, model

IDEAL = {"gm": 10e-3, "g": 0.0, "c0": 0.0, "ch_p": 1e-12, "ch_n": 1e-12,
         "cr_a_p": 0.5e-12, "cr_b_p": 0.5e-12, "cr_a_n": 0.5e-12, "cr_b_n": 0.5e-12,
         "cb_p": 1e-12, "cb_n": 1e-12, "follower_gain": 0.9}


def settled_output(tmp_path, parameters, swap_lo=False):
    """Signed differential output per volt in, for an input at exactly the LO frequency."""
    time, outp, outn = model.run(parameters, tmp_path, frequency=400e6, amplitude=1e-3,
                                 phase_deg=0.0, stop_ns=600.0, swap_lo=swap_lo)
    settled = time > 400e-9
    return float(np.mean((outp - outn)[settled])) / 1e-3


def test_zero_if_gain_is_the_ideal_charge_sharing_gain(tmp_path):
    print("model: ideal core, input at the LO frequency")
    expected = model.ideal_gain(0, IDEAL["gm"], IDEAL["ch_p"], IDEAL["cr_a_p"], IDEAL["cb_p"],
                                IDEAL["follower_gain"])
    measured = settled_output(tmp_path, IDEAL)
    print(f"measured {measured:.3f}, expected {expected:.3f}")
    assert measured == pytest.approx(expected, rel=0.01)


def test_gain_scales_with_one_over_cr(tmp_path):
    larger = {**IDEAL, **{key: 1e-12 for key in ("cr_a_p", "cr_b_p", "cr_a_n", "cr_b_n")}}
    ratio = settled_output(tmp_path / "small", IDEAL) / settled_output(tmp_path / "large", larger)
    assert ratio == pytest.approx(2.0, rel=0.01)


def test_swapped_lo_fails_the_known_answer(tmp_path):
    print("model: LO phases swapped")
    expected = model.ideal_gain(0, IDEAL["gm"], IDEAL["ch_p"], IDEAL["cr_a_p"], IDEAL["cb_p"],
                                IDEAL["follower_gain"])
    measured = settled_output(tmp_path, IDEAL, swap_lo=True)
    assert measured != pytest.approx(expected, rel=0.5)
    assert measured == pytest.approx(-expected, rel=0.01)


def test_if_gain_follows_the_transfer_function(tmp_path):
    print("model: ideal core at 3.125 MHz IF")
    time, outp, outn = model.run(IDEAL, tmp_path, stop_ns=700.0)
    measured = model.gain_db(time, outp, outn, 300e-9, 1e-3)
    expected = 20 * math.log10(model.ideal_gain(3.125e6, IDEAL["gm"], IDEAL["ch_p"], IDEAL["cr_a_p"],
                                                 IDEAL["cb_p"], IDEAL["follower_gain"]))
    print(f"measured {measured:.3f} dB, expected {expected:.3f} dB")
    assert measured == pytest.approx(expected, abs=0.1)


def test_output_conductance_and_c0_lower_the_gain(tmp_path):
    ideal = settled_output(tmp_path / "ideal", IDEAL)
    real = settled_output(tmp_path / "real", {**IDEAL, "g": 80e-6, "c0": 150e-15})
    per_side = 1 / (100e6 * 0.5e-12)
    lossy = 1 / (100e6 * 0.5e-12 + 80e-6 + 4 * 400e6 * 150e-15)
    assert real < ideal
    assert real / ideal == pytest.approx(lossy / per_side, rel=0.25)


def test_ideal_gain_of_the_reference_at_zero_if():
    # gm N TLO / (pi CR) for one side in the reference's section 2; twice here
    value = model.ideal_gain(0, 10e-3, 1e-12, 0.5e-12, 1e-12)
    assert value == pytest.approx(2 * 10e-3 * 4 * 2.5e-9 / (math.pi * 0.5e-12))
    assert model.ideal_gain(1e3, 10e-3, 1e-12, 0.5e-12, 1e-12) == pytest.approx(value, rel=1e-3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot open parameter file"):
        model.run(tmp_path / "none.txt", tmp_path)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("gm 0.01\ng eighty\n")
    with pytest.raises(MeasurementError, match="garbled"):
        model.run(path, tmp_path)


def test_parameter_file_without_a_name_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("".join(f"{name} {value}\n" for name, value in IDEAL.items() if name != "cb_n"))
    with pytest.raises(MeasurementError, match="no value for cb_n"):
        model.run(path, tmp_path)


def test_parameter_writer_refuses_a_missing_or_negative_value(tmp_path):
    with pytest.raises(MeasurementError, match="no value for gm"):
        model.write_parameters(tmp_path / "p.txt", {k: v for k, v in IDEAL.items() if k != "gm"})
    with pytest.raises(MeasurementError, match="c0"):
        model.write_parameters(tmp_path / "p.txt", {**IDEAL, "c0": -1e-15})
    with pytest.raises(MeasurementError, match="g ="):
        model.write_parameters(tmp_path / "p.txt", {**IDEAL, "g": float("nan")})


def test_gain_reads_a_known_tone():
    time = np.arange(64) * 10e-9
    tone = 0.02 * np.sin(2 * np.pi * 3.125e6 * time + 0.4)
    gain = model.gain_db(time, tone / 2, -tone / 2, 0.0, 1e-3)
    assert gain == pytest.approx(20 * math.log10(20), abs=1e-6)


def test_too_few_samples_fail():
    time = np.arange(10) * 10e-9
    with pytest.raises(MeasurementError, match="only 10 model samples"):
        model.gain_db(time, time, time, 0.0, 1e-3)


def test_garbled_samples_fail(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("time outp outn\n1e-9 0.1\n")
    with pytest.raises(MeasurementError):
        model.read_samples(path)
    path.write_text("t p n\n1e-9 0.1 0.2\n")
    with pytest.raises(MeasurementError, match="header"):
        model.read_samples(path)
    with pytest.raises(MeasurementError, match="not found"):
        model.read_samples(tmp_path / "none.txt")


def square(time, period, delay, high=1.8):
    """A 50% square wave of the given period, rising at delay, with 20 ps edges."""
    phase = np.mod(time - delay, period)
    wave = np.where(phase < period / 2, high, 0.0)
    return np.convolve(wave, np.ones(5) / 5, mode="same")


def test_switch_delays_read_a_known_timing():
    time = np.arange(0, 200e-9, 5e-12)
    # each LO line rises 40 ps after the other falls
    lo_p = np.where(np.mod(time - 20e-12, 2.5e-9) < 1.21e-9, 1.8, 0.0)
    lo_n = np.where(np.mod(time - 1.27e-9, 2.5e-9) < 1.21e-9, 1.8, 0.0)
    # each switch closes 0.6 ns after the LO edge that starts its window, opens 0.3 ns after the one that ends it
    sa = np.where(np.mod(time - 20e-12 - 0.6e-9, 20e-9) < 10e-9 - 0.3e-9, 1.8, 0.0)
    sb = np.where(np.mod(time - 20e-12 - 10.6e-9, 20e-9) < 10e-9 - 0.3e-9, 1.8, 0.0)
    gap, opening, closing = model.switch_delays(time, lo_p, lo_n, sa, sb, 1.2, 50e-9)
    print(f"dead time {gap * 1e12:.1f} ps, open {opening * 1e12:.0f} ps, close {closing * 1e12:.0f} ps")
    assert gap == pytest.approx(40e-12, abs=3e-12)
    assert opening == pytest.approx(0.3e-9, abs=10e-12)
    assert closing == pytest.approx(0.6e-9, abs=10e-12)


def test_switch_delays_read_an_lo_overlap_as_a_negative_dead_time():
    time = np.arange(0, 200e-9, 5e-12)
    lo_p = np.where(np.mod(time, 2.5e-9) < 1.25e-9 + 30e-12, 1.8, 0.0)
    lo_n = np.where(np.mod(time - 1.25e-9, 2.5e-9) < 1.25e-9 + 30e-12, 1.8, 0.0)
    sa = np.where(np.mod(time - 0.6e-9, 20e-9) < 10e-9 - 0.3e-9, 1.8, 0.0)
    sb = np.where(np.mod(time - 10.6e-9, 20e-9) < 10e-9 - 0.3e-9, 1.8, 0.0)
    gap, _, _ = model.switch_delays(time, lo_p, lo_n, sa, sb, 1.2, 50e-9)
    assert gap == pytest.approx(-30e-12, abs=3e-12)


def test_switch_delays_fail_without_handovers():
    time = np.arange(0, 100e-9, 5e-12)
    lo_p = square(time, 2.5e-9, 0.0)
    lo_n = square(time, 2.5e-9, 1.25e-9)
    with pytest.raises(MeasurementError, match="handovers"):
        model.switch_delays(time, lo_p, lo_n, np.zeros_like(time), np.zeros_like(time), 1.2, 10e-9)
    with pytest.raises(MeasurementError, match="LO handovers"):
        model.switch_delays(time, lo_p, np.zeros_like(time), np.zeros_like(time),
                            np.zeros_like(time), 1.2, 10e-9)


def test_wire_capacitance_reads_the_top_level():
    text = "xcore a b holsa_sc_core\ncw_ta_p ta_p vss 10f\ncw_cb_p cb_p vss 0.02p\n"
    assert model.wire_capacitance(text, "ta_p") == pytest.approx(10e-15)
    assert model.wire_capacitance(text, "cb_p") == pytest.approx(20e-15)
    with pytest.raises(MeasurementError, match="cw_ta_n"):
        model.wire_capacitance(text, "ta_n")


def test_ideal_model_rejects_the_first_alias(tmp_path):
    print("model: ideal core at 99.2 MHz, folded onto 0.78 MHz")
    step = 100e6 / 128
    gains = []
    for index, folded in ((1, 1), (127, 1)):
        time, outp, outn = model.run(IDEAL, tmp_path / str(index), frequency=400e6 + index * step,
                                     stop_ns=1620.0)
        gains.append(model.gain_db(time, outp, outn, 300e-9, 1e-3, 128, folded))
    print(f"in band {gains[0]:.2f} dB, at the alias {gains[1]:.2f} dB")
    assert gains[0] - gains[1] > 30


def test_parameter_reader_takes_back_what_the_writer_wrote(tmp_path):
    model.write_parameters(tmp_path / "p.txt", IDEAL)
    assert model.read_parameters(tmp_path / "p.txt") == pytest.approx(IDEAL)


def test_parameter_reader_refuses_a_garbled_or_short_file(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("gm 0.01\ng eighty\n")
    with pytest.raises(MeasurementError, match="garbled"):
        model.read_parameters(path)
    path.write_text("gm 0.01\n")
    with pytest.raises(MeasurementError, match="no value for g"):
        model.read_parameters(path)
    with pytest.raises(MeasurementError, match="not found"):
        model.read_parameters(tmp_path / "none.txt")


def test_lo_switch_without_c0_divides_the_norton_source(tmp_path):
    print("model: LO switch resistance with C0 at zero")
    g, ron = 80e-6, 1000.0
    divided = settled_output(tmp_path / "ron", {**IDEAL, "g": g, "ron_lo": ron})
    factor = 1 + g * ron
    norton = settled_output(tmp_path / "norton", {**IDEAL, "gm": IDEAL["gm"] / factor, "g": g / factor})
    print(f"with ron_lo {divided:.4f}, Norton equivalent {norton:.4f}")
    assert divided == pytest.approx(norton, rel=0.002)
    assert divided < 0.99 * settled_output(tmp_path / "ideal", {**IDEAL, "g": g})


def test_small_lo_switch_resistance_gives_the_ideal_charge_sharing(tmp_path):
    print("model: 1 ohm LO switches against ideal ones, with G and C0")
    lossy = {**IDEAL, "g": 80e-6, "c0": 150e-15}
    ideal = settled_output(tmp_path / "ideal", lossy)
    small = settled_output(tmp_path / "small", {**lossy, "ron_lo": 1.0})
    print(f"ideal {ideal:.4f}, 1 ohm {small:.4f}")
    assert small == pytest.approx(ideal, rel=0.005)


def test_switch_resistance_reads_a_known_series_rc():
    frequency, ron, cx, idle = 400e6, 300.0, 1e-12, 8e-15
    omega = 2 * math.pi * frequency
    open_ = 1j * omega * idle
    closed = open_ + 1 / (ron + 1 / (1j * omega * cx))
    assert model.switch_resistance(closed, open_, frequency) == pytest.approx((ron, cx), rel=1e-9)
    with pytest.raises(MeasurementError, match="not a resistor"):
        model.switch_resistance(open_ + 1 / (-ron + 1 / (1j * omega * cx)), open_, frequency)
    with pytest.raises(MeasurementError, match="changes nothing"):
        model.switch_resistance(open_, open_, frequency)


def test_parameter_file_keeps_the_lo_switch_resistance(tmp_path):
    model.write_parameters(tmp_path / "p.txt", {**IDEAL, "ron_lo": 262.5})
    assert model.read_parameters(tmp_path / "p.txt")["ron_lo"] == pytest.approx(262.5)
    with pytest.raises(MeasurementError, match="ron_lo"):
        model.write_parameters(tmp_path / "p.txt", {**IDEAL, "ron_lo": -1.0})


def test_bank_resistance_reads_a_known_network():
    frequency, ron, cx, rbank, cr, idle = 400e6, 300.0, 1e-12, 320.0, 0.5e-12, 8e-15
    omega = 2 * math.pi * frequency
    open_ = 1j * omega * idle
    closed = open_ + 1 / (ron + 1 / (1j * omega * cx))
    bank = open_ + 1 / (ron + 1 / (1j * omega * cx + 1 / (rbank + 1 / (1j * omega * cr))))
    assert model.bank_resistance(closed, bank, open_, frequency) == pytest.approx((rbank, cr), rel=1e-9)
    with pytest.raises(MeasurementError, match="bank switch changes nothing"):
        model.bank_resistance(closed, closed, open_, frequency)
    with pytest.raises(MeasurementError, match="not a resistor"):
        negative = open_ + 1 / (ron + 1 / (1j * omega * cx + 1 / (-rbank + 1 / (1j * omega * cr))))
        model.bank_resistance(closed, negative, open_, frequency)


def test_small_bank_switch_resistance_gives_the_ideal_banks(tmp_path):
    print("model: 1 ohm bank switches against ideal ones, with G, C0 and ron_lo")
    lossy = {**IDEAL, "g": 80e-6, "c0": 150e-15, "ron_lo": 300.0}
    ideal = settled_output(tmp_path / "ideal", lossy)
    small = settled_output(tmp_path / "small", {**lossy, "ron_bank": 1.0})
    print(f"ideal {ideal:.4f}, 1 ohm {small:.4f}")
    assert small == pytest.approx(ideal, rel=0.002)
    direct = settled_output(tmp_path / "direct", {**IDEAL, "g": 80e-6})
    assert settled_output(tmp_path / "chain", {**IDEAL, "g": 80e-6, "ron_bank": 1.0}) == \
        pytest.approx(direct, rel=0.002)


def test_bank_switch_resistance_keeps_the_charge_at_zero_if(tmp_path):
    # With G and C0 at zero, X repeats each window, so every bank still takes
    # exactly the window's charge, whatever the switch resistance.
    print("model: 2 kohm bank switches, no G or C0, input at the LO frequency")
    expected = model.ideal_gain(0, IDEAL["gm"], IDEAL["ch_p"], IDEAL["cr_a_p"], IDEAL["cb_p"],
                                IDEAL["follower_gain"])
    measured = settled_output(tmp_path, {**IDEAL, "ron_bank": 2000.0})
    print(f"measured {measured:.3f}, expected {expected:.3f}")
    assert measured == pytest.approx(expected, rel=0.01)


def test_slow_bank_switch_divides_the_charge_with_g(tmp_path):
    # With R CR far above the 10 ns window, X settles at I / (G + 1 / R) and
    # the bank draws only X / R of the current, so the output is the ideal one
    # over 1 + G R, less about half of the bank's own rise against X (2%).
    print("model: 500 kohm bank switches with 200 uS of G, input at the LO frequency")
    g, ron = 200e-6, 500e3
    slow = {**IDEAL, "ch_p": 0.1e-12, "ch_n": 0.1e-12, "g": g, "ron_bank": ron}
    ideal = model.ideal_gain(0, IDEAL["gm"], 0.1e-12, IDEAL["cr_a_p"], IDEAL["cb_p"],
                             IDEAL["follower_gain"])
    expected = ideal / (1 + g * ron) * (1 - 10e-9 / (2 * ron * IDEAL["cr_a_p"]))
    measured = settled_output(tmp_path, slow)
    print(f"measured {measured:.4f}, expected {expected:.4f}")
    assert measured == pytest.approx(expected, rel=0.04)


def test_lo_dead_time_drops_the_charge_of_a_node_without_capacitance(tmp_path):
    # With C0 at zero the current of each half goes nowhere while both LO
    # switches are open. An input in quadrature then gains -sin(w gap) / 2 of
    # the in-phase output, because only the first gap of each half is lost.
    # The difference with and without the gap is taken, because the input held
    # over each 25 ps step already leaves some output in quadrature.
    print("model: 100 ps LO dead time, input in quadrature")
    gap = 0.1e-9
    in_phase = settled_output(tmp_path / "phase", IDEAL)
    outputs = []
    for dead_time in (0.0, gap):
        time, outp, outn = model.run(IDEAL, tmp_path / f"quadrature_{dead_time}", frequency=400e6,
                                     amplitude=1e-3, phase_deg=90.0, stop_ns=600.0,
                                     gap_ns=dead_time * 1e9)
        outputs.append(float(np.mean((outp - outn)[time > 400e-9])) / 1e-3)
    expected = -math.sin(2 * math.pi * 400e6 * gap) / 2 * in_phase
    print(f"gained {outputs[1] - outputs[0]:.3f}, expected {expected:.3f}")
    assert outputs[1] - outputs[0] == pytest.approx(expected, rel=0.02)


def test_lo_dead_time_out_of_range_fails(tmp_path):
    with pytest.raises(MeasurementError, match="dead time"):
        model.run(IDEAL, tmp_path, stop_ns=50.0, gap_ns=0.7)


def test_parameter_file_keeps_the_bank_switch_resistance(tmp_path):
    model.write_parameters(tmp_path / "p.txt", {**IDEAL, "ron_bank": 284.1})
    assert model.read_parameters(tmp_path / "p.txt")["ron_bank"] == pytest.approx(284.1)
    with pytest.raises(MeasurementError, match="ron_bank"):
        model.write_parameters(tmp_path / "p.txt", {**IDEAL, "ron_bank": float("inf")})
    path = tmp_path / "garbled.txt"
    path.write_text((tmp_path / "p.txt").read_text().replace("ron_bank 2", "ron_bank x2"))
    with pytest.raises(MeasurementError, match="garbled"):
        model.run(path, tmp_path)


def test_admittance_network_reads_a_known_branch():
    frequencies = np.logspace(8, 10, 21)
    omega = 2 * np.pi * frequencies
    g0, c_inf, c_branch, r_branch = 200e-6, 127e-15, 45e-15, 820.0
    admittances = g0 + 1j * omega * c_inf + 1j * omega * c_branch / (1 + 1j * omega * r_branch * c_branch)
    fitted = model.admittance_network(frequencies, admittances)
    print("fitted " + ", ".join(f"{value:.4g}" for value in fitted))
    assert fitted == pytest.approx((g0, c_inf, c_branch, r_branch), rel=0.01)


def test_admittance_network_refuses_a_bad_sweep():
    frequencies = np.logspace(8, 10, 21)
    omega = 2 * np.pi * frequencies
    with pytest.raises(MeasurementError, match="no branch"):
        model.admittance_network(frequencies, -200e-6 + 1j * omega * 127e-15)
    with pytest.raises(MeasurementError, match="too few"):
        model.admittance_network(frequencies[:3], 1j * omega[:3] * 1e-15)
    with pytest.raises(MeasurementError, match="non-finite"):
        model.admittance_network(frequencies, np.full(21, np.nan))
    ringing = 200e-6 + 1j * omega * 150e-15 + 100e-6 * np.sin(omega / 2e9)
    with pytest.raises(MeasurementError, match="misses|no branch"):
        model.admittance_network(frequencies, ringing)


def test_branch_limits_give_the_lumped_admittance(tmp_path):
    # 50 fF behind 1 Mohm still follows the slow part of the output node, by 0.3%
    print("model: output branch of 1 ohm and of 1 Mohm against lumped C0")
    lossy = {**IDEAL, "g": 80e-6, "c0": 100e-15, "ron_lo": 300.0, "ron_bank": 300.0}
    branch = {"c_branch": 50e-15}
    merged = settled_output(tmp_path / "merged", {**lossy, "c0": 150e-15})
    short = settled_output(tmp_path / "short", {**lossy, **branch, "r_branch": 1.0})
    alone = settled_output(tmp_path / "alone", lossy)
    open_ = settled_output(tmp_path / "open", {**lossy, **branch, "r_branch": 1e6})
    print(f"1 ohm {short:.4f} against {merged:.4f}, 1 Mohm {open_:.4f} against {alone:.4f}")
    assert short == pytest.approx(merged, rel=0.002)
    assert open_ == pytest.approx(alone, rel=0.005)
    assert merged < 0.99 * alone


def test_branch_needs_both_values(tmp_path):
    path = tmp_path / "p.txt"
    model.write_parameters(path, {**IDEAL, "c0": 100e-15, "c_branch": 45e-15})
    with pytest.raises(MeasurementError, match="go together"):
        model.run(path, tmp_path)
    model.write_parameters(path, {**IDEAL, "c_branch": 45e-15, "r_branch": 800.0})
    with pytest.raises(MeasurementError, match="needs c0"):
        model.run(path, tmp_path)
