#!/usr/bin/env python3
"""HOLSA real-number model against the transistors."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from holsa_meas import MeasurementError  # noqa: E402
from holsa_meas import conversion, model, noise  # noqa: E402
from holsa_meas.decks import (CORE_PROBES, OUTPUT_ADMITTANCE, PREAMBLE,  # noqa: E402
                              STATIC_PHASES, block_includes, capacitance_deck,
                              defined_subckts)
from holsa_meas.records import read_wrdata  # noqa: E402
from holsa_meas.spice import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLO = 400e6
FRF = 403.125e6
IF = FRF - FLO
CAPACITANCE_FREQUENCY = 1e6
IQ_LINES = ("lo_0", "lo_90", "lo_180", "lo_270", "sa", "sb", "sa_q", "sb_q")
IQ_START = conversion.START_IQ
SWEEP = "ac dec 10 100e6 13e9"
AMPLITUDE = 1e-3
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the single path's core on the amplifier outputs, and the I/Q pair's Q core beside it
SINGLE_LOAD = """\
xcore tap tan lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
"""
Q_CORE = """\
xcore_q tap tan 0 0 sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p_q cb_n_q 0 holsa_sc_core
"""

TRANSCONDUCTANCE = PREAMBLE + STATIC_PHASES + """\
* 50 ohm differential source, amplifier outputs held at vcm
vsrc srcp 0 dc 0 ac 0.5
esrc srcn 0 srcp 0 -1
rsp srcp rfp 25
rsn srcn rfn 25
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd 0 holsa_ta
vlop lo_p 0 0
vlon lo_n 0 0
xcore tap tan lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
vhold_p ta_p mid 0
vhold_n ta_n mid 0
vtap tap ta_p 0
vtan tan ta_n 0
ecm mid 0 vcm 0 1
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let gm_ms = mag(i(vhold_p) - i(vhold_n))*1e3
echo "gm_ms = $&gm_ms"
.endc
.end
"""

FOLLOWER_GAIN = PREAMBLE + """\
* followers driven from the level of vcm, ADC load
vcb mid 0 dc 0 ac 0.5
ecbp cb_p vcm mid 0 1
ecbn cb_n vcm mid 0 -1
vinp cb_p gate_p 0
vinn cb_n gate_n 0
xsf gate_p gate_n outp outn vbp vdd 0 holsa_sf_buffer
cadcp outp 0 1p
cadcn outn 0 1p
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let follower_gain = mag(v(outp) - v(outn))
let follower_cin_ff = imag(i(vinp) - i(vinn))/(2*pi*{frequency})*1e15
echo "follower_gain = $&follower_gain"
echo "follower_cin_ff = $&follower_cin_ff"
.endc
.end
"""

LO_SWITCH = PREAMBLE + """\
* core copies with lo_p high and low, and with lo_p and SA high, ta_p driven at the running level
ecm mid offset vcm 0 1
voffset offset 0 {ta_offset}
xcore_on ta_p_on ta_n_on vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 mid cb_p_on cb_n_on 0 holsa_sc_core
xcore_off ta_p_off ta_n_off 0 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 vdd 0 mid cb_p_off cb_n_off 0 holsa_sc_core
xcore_bank ta_p_bank ta_n_bank vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 mid cb_p_bank cb_n_bank 0 holsa_sc_core
vprobe_on ta_p_on mid dc 0 ac 1
vprobe_off ta_p_off mid dc 0 ac 1
vprobe_bank ta_p_bank mid dc 0 ac 1
vhold_on ta_n_on mid 0
vhold_off ta_n_off mid 0
vhold_bank ta_n_bank mid 0
vcbp_on cb_p_on mid 0
vcbn_on cb_n_on mid 0
vcbp_off cb_p_off mid 0
vcbn_off cb_n_off mid 0
vcbp_bank cb_p_bank mid 0
vcbn_bank cb_n_bank mid 0
.control
set num_threads=1
ac lin 1 {flo} {flo}
let y_on_re = real(-i(vprobe_on))
let y_on_im = imag(-i(vprobe_on))
let y_off_re = real(-i(vprobe_off))
let y_off_im = imag(-i(vprobe_off))
let y_bank_re = real(-i(vprobe_bank))
let y_bank_im = imag(-i(vprobe_bank))
echo "y_on_re = $&y_on_re"
echo "y_on_im = $&y_on_im"
echo "y_off_re = $&y_off_re"
echo "y_off_im = $&y_off_im"
echo "y_bank_re = $&y_bank_re"
echo "y_bank_im = $&y_bank_im"
.endc
.end
"""

# A failed meas keeps its old value, so the threshold starts below the sweep.
THRESHOLD = """\
HOLSA core switch threshold
* one core switch, source at the running level of X and 50 mV across it
.include {header}
vgate gate 0 0
vsource source 0 {level}
vdrain drain source 50m
xswitch drain gate source 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.control
set num_threads=1
dc vgate {level} {vdd} 5m
let drain_current = -i(vdrain)
let threshold_v = 0
meas dc threshold_v when drain_current={criterion} rise=1
echo "threshold_v = $&threshold_v"
.endc
.end
"""

GATE_NETLISTS = ("holsa_phase_gen.spice", "holsa_phase_gen_iq.spice")
CELL_INCLUDE = re.compile(r"^\.include\s+\$ROOT/build/xschem/\S+\.spice\s*$", re.IGNORECASE)
ROOT_INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def kit_cells(netlist, given, folder):
    """Copy the kit's subcircuits that the gate netlist uses and the configuration's netlist lacks.

    The configuration lists the kit cells that it simulates from their extracted layouts, and
    those come with its netlist; any other comes from the kit's SPICE. Returns the file to
    include, or None when the configuration gives every cell.
    """
    used = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", Path(netlist).read_text())))
    if not used:
        raise MeasurementError(f"{netlist} uses no kit cells")
    defined = defined_subckts(given)
    missing = [name for name in used if name.lower() not in defined]
    if not missing:
        return None
    if not KIT_CELLS.is_file():
        raise MeasurementError(f"{KIT_CELLS} not found")
    text = KIT_CELLS.read_text()
    copies = []
    for name in missing:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if match is None:
            raise MeasurementError(f"kit cell {name} not found in {KIT_CELLS}")
        copies.append(match.group(0))
    path = Path(folder) / "kit_cells.spice"
    path.write_text("* kit cells of the phase generator, copied at run time\n" + "\n\n".join(copies) + "\n")
    return path


def conversion_deck(settings, folder, bench="benches/conversion.sp"):
    """A conversion bench's deck, with this corner's header and netlists."""
    lines = (ROOT / bench).read_text().splitlines()
    out = [lines[0], f".include {settings['header']}", f".include {settings['netlist']}"]
    for line in lines[1:]:
        if CELL_INCLUDE.match(line):
            continue
        match = ROOT_INCLUDE.match(line)
        if match:
            path = ROOT / match.group(1)
            if not path.is_file():
                raise MeasurementError(f"{path} not found")
            out.append(f".include {path}")
            copies = kit_cells(path, settings["netlist"], folder) if path.name in GATE_NETLISTS else None
            if copies:
                out.append(f".include {copies}")
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def transistor_gain(settings, folder):
    """Conversion gain of the whole macro on transistors, with its running levels and timing.

    Returns the gain as the conversion bench takes it, the mean common mode of the amplifier
    outputs against vcm over the same window, and vcm itself.
    """
    record = Path(folder) / "conversion.dat"
    timing = Path(folder) / "timing.dat"
    for path in (record, timing):
        path.unlink(missing_ok=True)
    deck = conversion_deck(settings, folder)
    window = f"from={conversion.START} to={conversion.START + 320e-9}"
    saves = "save xmacro.ta_p xmacro.ta_n xmacro.vcm xmacro.lo_p xmacro.lo_n xmacro.sa xmacro.sb\n"
    measures = (f"let ta_level = (v(xmacro.ta_p) + v(xmacro.ta_n))/2\n"
                f"meas tran ta_cm avg ta_level {window}\n"
                f"meas tran vcm_level avg v(xmacro.vcm) {window}\n"
                "let ta_offset = ta_cm - vcm_level\n"
                "echo \"ta_offset = $&ta_offset\"\n"
                "echo \"vcm_level = $&vcm_level\"\n"
                "wrdata timing.dat xmacro.lo_p xmacro.lo_n xmacro.sa xmacro.sb\n")
    if "\ntran " not in deck or "\nwrdata " not in deck:
        raise MeasurementError("the conversion deck has no tran or wrdata line")
    deck = deck.replace("\ntran ", "\n" + saves + "tran ", 1)
    deck = deck.replace("\nwrdata ", "\n" + measures + "wrdata ", 1)
    figures = run_deck(deck, folder, "conversion", ["active_mw", "ta_offset", "vcm_level"])
    columns = read_wrdata(record, ["outp", "outn", "sclk"])
    gain, _, _ = conversion.measure(columns["time"], columns["outp"], columns["outn"],
                                    columns["sclk"], settings["vdd"], conversion.START, AMPLITUDE)
    return gain, figures["ta_offset"], figures["vcm_level"]


def transistor_gain_iq(settings, folder):
    """Figures of HOLSA-IQ on transistors, with the running levels and the lines for the timing.

    Returns the conversion post's figures of the I/Q pair (gain_i_db, gain_q_db,
    image_rejection_db, q_phase_deg and the rest), the mean common mode of the amplifier
    outputs against vcm over the window, and vcm itself.
    """
    record = Path(folder) / "conversion.dat"
    timing = Path(folder) / "timing.dat"
    for path in (record, timing):
        path.unlink(missing_ok=True)
    deck = conversion_deck(settings, folder, "benches/iq/conversion.sp")
    window = f"from={IQ_START} to={IQ_START + 320e-9}"
    lines = " ".join(f"xmacro.{name}" for name in IQ_LINES)
    saves = f"save xmacro.ta_p xmacro.ta_n xmacro.vcm {lines}\n"
    measures = (f"let ta_level = (v(xmacro.ta_p) + v(xmacro.ta_n))/2\n"
                f"meas tran ta_cm avg ta_level {window}\n"
                f"meas tran vcm_level avg v(xmacro.vcm) {window}\n"
                "let ta_offset = ta_cm - vcm_level\n"
                "echo \"ta_offset = $&ta_offset\"\n"
                "echo \"vcm_level = $&vcm_level\"\n"
                f"wrdata timing.dat {lines}\n")
    if "\ntran " not in deck or "\nwrdata " not in deck:
        raise MeasurementError("the I/Q conversion deck has no tran or wrdata line")
    deck = deck.replace("\ntran ", "\n" + saves + "tran ", 1)
    deck = deck.replace("\nwrdata ", "\n" + measures + "wrdata ", 1)
    figures = run_deck(deck, folder, "conversion", ["active_mw", "ta_offset", "vcm_level"])
    columns = read_wrdata(record, ["outp_i", "outn_i", "outp_q", "outn_q", "sclk"])
    outputs = {path: (columns[f"outp_{path}"], columns[f"outn_{path}"]) for path in ("i", "q")}
    pair = conversion.measure_iq(columns["time"], outputs, columns["sclk"], settings["vdd"],
                                 IQ_START, AMPLITUDE)
    return pair, figures["ta_offset"], figures["vcm_level"]


def switch_threshold(settings, folder, level):
    """Gate voltage at which one core switch, with its source at the running level of X,
    carries 100 nA times W/L, as the switch overlap deck takes it."""
    deck = THRESHOLD.format(header=settings["header"], level=f"{level:.6f}", vdd=settings["vdd"],
                            criterion=f"{100e-9 * 4 / 0.15:.6e}")
    threshold = run_deck(deck, folder, "threshold", ["threshold_v"])["threshold_v"]
    if not level < threshold < settings["vdd"]:
        raise MeasurementError(f"threshold: no conduction found between {level:.3f} V and the supply")
    return threshold


def switch_timing(settings, folder, level):
    """Switch threshold, LO dead time and bank switch delays of the transistor run.

    Every LO and bank line is timed where it crosses the switch threshold.
    """
    threshold = switch_threshold(settings, folder, level)
    names = ["xmacro.lo_p", "xmacro.lo_n", "xmacro.sa", "xmacro.sb"]
    lines = read_wrdata(Path(folder) / "timing.dat", names)
    timing = model.switch_delays(lines["time"], *(lines[name] for name in names), threshold,
                                 conversion.START)
    return threshold, timing


def at_operating_point(deck):
    """Hold the amplifier outputs at their running level rather than at vcm."""
    line = "ecm mid 0 vcm 0 1\n"
    if line not in deck:
        raise MeasurementError("the amplifier deck does not hold its outputs at vcm")
    return deck.replace(line, "ecm mid offset vcm 0 1\nvoffset offset 0 {ta_offset}\n")


def admittance_sweep(settings, folder, load=lambda deck: deck):
    """The amplifier's output admittance from 100 MHz to 13 GHz at the running level."""
    deck = load(at_operating_point(OUTPUT_ADMITTANCE).format(**settings))
    line = f"ac lin 1 {settings['flo']} {settings['flo']}\n"
    if line not in deck:
        raise MeasurementError("the admittance deck has no single-point ac line")
    deck = deck.replace(line, f"set wr_vecnames\nset wr_singlescale\n{SWEEP}\n")
    deck = re.sub(r"let g_us.*?(?=\.endc)", "let y_re = real(y)\nlet y_im = imag(y)\n"
                  "wrdata admittance_sweep.dat y_re y_im\n", deck, flags=re.DOTALL)
    path = Path(folder) / "admittance_sweep.dat"
    path.unlink(missing_ok=True)
    run_deck(deck, folder, "admittance_sweep", [])
    if not path.is_file():
        raise MeasurementError(f"{path} not found")
    lines = path.read_text().splitlines()
    if not lines or [name.lower() for name in lines[0].split()] != ["frequency", "y_re", "y_im"]:
        raise MeasurementError(f"{path}: no header 'frequency y_re y_im'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled point ({error})") from None
    if data.shape[1] != 3:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, not 3")
    return model.admittance_network(data[:, 0], data[:, 1] + 1j * data[:, 2])


def corner_settings():
    """Header, netlists and supply of the corner that signoff runs."""
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "blocks": block_includes(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "flo": FLO,
    }


def iq_load(deck):
    """The deck with the Q core beside the I core, its LO switches open."""
    if SINGLE_LOAD not in deck:
        raise MeasurementError("the deck has no single core to add the Q core to")
    return deck.replace(SINGLE_LOAD, SINGLE_LOAD + Q_CORE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--iq", action="store_true", help="HOLSA-IQ: two cores and four LO phases")
    args = parser.parse_args(argv)
    if args.iq:
        return main_iq()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    settings = corner_settings()

    # Transistors first, for the amplifier's running level
    # The amplifier's output conductance changes by a third for 50 mV of output
    # level at ss_hot, so its small-signal parameters are taken where the
    # running macro holds its outputs, not at vcm.
    print("model: transistor conversion run")
    transistor, offset, vcm = transistor_gain(settings, folder)
    settings["ta_offset"] = offset

    # LO and bank switches timed where they start to conduct
    print("model: switch threshold")
    threshold, (gap, opening, closing) = switch_timing(settings, folder, vcm + offset)

    parameters, blocks = block_parameters(settings, folder, "spice/holsa.spice", ("cb_p", "cb_n"))

    # Model and transistors at the same input
    print("model: real-number model in Icarus")
    print(f"model: LO dead time {gap * 1e12:.0f} ps, bank switches open {opening * 1e12:.0f} ps and "
          f"close {closing * 1e12:.0f} ps after the LO switch, all through {threshold:.3f} V")
    time, outp, outn = model.run(parameters, folder, frequency=FRF, amplitude=AMPLITUDE,
                                 break_ns=opening * 1e9, make_ns=closing * 1e9, gap_ns=gap * 1e9)
    model_gain = model.gain_db(time, outp, outn, conversion.START, AMPLITUDE)

    print("gain_db comes from the real-number model; transistor_gain_db from the whole macro in ngspice")
    print_blocks(blocks, offset, threshold)
    print(f"lo_dead_time_ps = {gap * 1e12:.1f}")
    print(f"switch_open_ps = {opening * 1e12:.0f}")
    print(f"switch_close_ps = {closing * 1e12:.0f}")
    print_capacitances(blocks)
    print(f"gain_db = {model_gain:.3f}")
    print(f"transistor_gain_db = {transistor:.3f}")
    print(f"gain_error_db = {model_gain - transistor:.3f}")
    return 0


def block_parameters(settings, folder, top_level, cb_wires, load=lambda deck: deck):
    """The model's parameters from the block decks at the running level, and what the decks read.

    top_level is the netlist whose wire loads go on the amplifier outputs and CB, cb_wires
    the names of CB's wires there, and load changes the amplifier decks' core load.
    """
    # Amplifier halves as Norton sources
    print(f"model: amplifier output admittance, outputs {settings['ta_offset'] * 1e3:.1f} mV from vcm")
    admittance = run_deck(load(at_operating_point(OUTPUT_ADMITTANCE).format(**settings)), folder,
                          "admittance", ["g_us", "c0_ff"])
    print("model: amplifier output admittance from 100 MHz to 13 GHz")
    g0, c_inf, c_branch, r_branch = admittance_sweep(settings, folder, load)
    print("model: amplifier transconductance")
    gm = run_deck(load(at_operating_point(TRANSCONDUCTANCE).format(frequency=FRF, **settings)), folder,
                  "transconductance", ["gm_ms"])

    # LO switch between each amplifier half and its X node, bank switch behind X
    print("model: LO and bank switch resistances")
    names = [f"y_{state}_{part}" for state in ("on", "off", "bank") for part in ("re", "im")]
    probes = run_deck(LO_SWITCH.format(**settings), folder, "lo_switch", names)
    closed, open_, bank = (complex(probes[f"y_{state}_re"], probes[f"y_{state}_im"])
                           for state in ("on", "off", "bank"))
    ron_lo, cx = model.switch_resistance(closed, open_, FLO)
    ron_bank, cr = model.bank_resistance(closed, bank, open_, FLO)

    # Capacitors and followers
    print("model: core capacitances")
    names = [f"y_{key}_{part}" for key in CORE_PROBES for part in ("re", "im")]
    probes = run_deck(capacitance_deck({**settings, "frequency": CAPACITANCE_FREQUENCY}), folder,
                      "capacitance", names)
    sides = noise.bank_capacitances(
        {key: complex(probes[f"y_{key}_re"], probes[f"y_{key}_im"]) for key in CORE_PROBES},
        CAPACITANCE_FREQUENCY)
    print("model: follower gain")
    follower = run_deck(FOLLOWER_GAIN.format(frequency=IF, **settings), folder, "follower",
                        ["follower_gain", "follower_cin_ff"])

    # Wire loads of the top level on the amplifier outputs and CB
    top = (ROOT / top_level).read_text()
    wires = {node: model.wire_capacitance(top, node) for node in ("ta_p", "ta_n", *cb_wires)}

    parameters = {
        "gm": gm["gm_ms"] * 1e-3,
        "g": g0,
        "c0": c_inf + (wires["ta_p"] + wires["ta_n"]) / 2,
        "c_branch": c_branch,
        "r_branch": r_branch,
        "follower_gain": follower["follower_gain"],
        "ron_lo": ron_lo,
        "ron_bank": ron_bank,
    }
    for side, wire in zip(("p", "n"), cb_wires):
        parameters[f"ch_{side}"] = sides[side]["ch"]
        parameters[f"cr_a_{side}"] = sides[side]["cr_a"]
        parameters[f"cr_b_{side}"] = sides[side]["cr_b"]
        parameters[f"cb_{side}"] = (sides[side]["cb"] + wires[wire]
                                    + follower["follower_cin_ff"] * 1e-15)
    blocks = {"gm": gm, "admittance": admittance, "network": (g0, c_inf, c_branch, r_branch),
              "switches": (ron_lo, cx, ron_bank, cr), "sides": sides, "follower": follower}
    return parameters, blocks


def print_blocks(blocks, offset, threshold):
    g0, c_inf, c_branch, r_branch = blocks["network"]
    ron_lo, cx, ron_bank, cr = blocks["switches"]
    print(f"ta_offset_mv = {offset * 1e3:.2f}")
    print(f"gm_ms = {blocks['gm']['gm_ms']:.3f}")
    print(f"g_us = {blocks['admittance']['g_us']:.2f}")
    print(f"c0_ff = {blocks['admittance']['c0_ff']:.2f}")
    print(f"g0_us = {g0 * 1e6:.2f}")
    print(f"c_inf_ff = {c_inf * 1e15:.2f}")
    print(f"c_branch_ff = {c_branch * 1e15:.2f}")
    print(f"r_branch_ohm = {r_branch:.0f}")
    print(f"ron_lo_ohm = {ron_lo:.1f}")
    print(f"cx_ff = {cx * 1e15:.1f}")
    print(f"ron_bank_ohm = {ron_bank:.1f}")
    print(f"cr_behind_ff = {cr * 1e15:.1f}")
    print(f"switch_threshold_v = {threshold:.4f}")
    print(f"follower_gain = {blocks['follower']['follower_gain']:.4f}")
    print(f"follower_cin_ff = {blocks['follower']['follower_cin_ff']:.2f}")


def print_capacitances(blocks):
    for side in ("p", "n"):
        for key in ("ch", "cr_a", "cr_b", "cb"):
            print(f"{key}_{side}_ff = {blocks['sides'][side][key] * 1e15:.1f}")


def main_iq():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    settings = corner_settings()

    # Transistors first, for the running level and the timing
    print("model: I/Q transistor conversion run")
    pair, offset, vcm = transistor_gain_iq(settings, folder)
    settings["ta_offset"] = offset

    # LO phases and both cores' bank switches timed where they start to conduct
    print("model: switch threshold")
    threshold = switch_threshold(settings, folder, vcm + offset)
    lines = read_wrdata(Path(folder) / "timing.dat", [f"xmacro.{name}" for name in IQ_LINES])
    timing = model.iq_timing(lines["time"], [lines[f"xmacro.{name}"] for name in IQ_LINES[:4]],
                             [lines[f"xmacro.{name}"] for name in IQ_LINES[4:]], threshold, IQ_START)

    # Amplifier loaded by both cores, switches and capacitors of one core
    parameters, blocks = block_parameters(settings, folder, "spice/holsa_iq.spice", ("cb_p_i", "cb_n_i"),
                                          iq_load)

    # Model and transistors at the same input
    print("model: real-number model of the I/Q pair in Icarus")
    print(f"model: LO dead time {timing['gap'] * 1e12:.0f} ps, I bank switches open {timing['open'] * 1e12:.0f} ps "
          f"and close {timing['close'] * 1e12:.0f} ps after lo_0, Q bank switches {timing['open_q'] * 1e12:.0f} "
          f"and {timing['close_q'] * 1e12:.0f} ps after lo_270, lo2x duty {timing['duty'] * 100:.2f}%, "
          f"all through {threshold:.3f} V")
    time, outputs = model.run_iq(parameters, folder, frequency=FRF, amplitude=AMPLITUDE,
                                 stop_ns=(IQ_START + 330e-9) * 1e9,
                                 break_ns=timing["open"] * 1e9, make_ns=timing["close"] * 1e9,
                                 gap_ns=timing["gap"] * 1e9, duty=timing["duty"],
                                 break_q_ns=timing["open_q"] * 1e9, make_q_ns=timing["close_q"] * 1e9)
    figures = model.iq_figures(time, outputs, IQ_START, AMPLITUDE)

    print("gain_db is the I path of the real-number model; transistor_gain_db the I path of HOLSA-IQ in ngspice")
    print_blocks(blocks, offset, threshold)
    for name, value in zip(("0_90", "90_180", "180_270", "270_0"), timing["gaps"]):
        print(f"dead_time_{name}_ps = {value * 1e12:.1f}")
    for name, value in zip(("0", "90", "180", "270"), timing["widths"]):
        print(f"width_{name}_ps = {value * 1e12:.1f}")
    print(f"lo_dead_time_ps = {timing['gap'] * 1e12:.1f}")
    print(f"lo2x_duty_pct = {timing['duty'] * 100:.3f}")
    print(f"switch_open_ps = {timing['open'] * 1e12:.0f}")
    print(f"switch_close_ps = {timing['close'] * 1e12:.0f}")
    print(f"switch_open_q_ps = {timing['open_q'] * 1e12:.0f}")
    print(f"switch_close_q_ps = {timing['close_q'] * 1e12:.0f}")
    print_capacitances(blocks)
    print(f"gain_q_db = {figures['gain_q_db']:.3f}")
    print(f"transistor_gain_q_db = {pair['gain_q_db']:.3f}")
    print(f"image_rejection_db = {figures['image_rejection_db']:.2f}")
    print(f"transistor_image_rejection_db = {pair['image_rejection_db']:.2f}")
    print(f"q_phase_deg = {figures['q_phase_deg']:.3f}")
    print(f"transistor_q_phase_deg = {pair['q_phase_deg']:.3f}")
    print(f"gain_db = {figures['gain_i_db']:.3f}")
    print(f"transistor_gain_db = {pair['gain_i_db']:.3f}")
    print(f"gain_error_db = {figures['gain_i_db'] - pair['gain_i_db']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
