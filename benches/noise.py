#!/usr/bin/env python3
"""HOLSA noise-figure estimate (double sideband, 1 MHz IF)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from holsa_meas import MeasurementError  # noqa: E402
from holsa_meas import noise  # noqa: E402
from holsa_meas.decks import (CORE_PROBES, OUTPUT_ADMITTANCE, PREAMBLE,  # noqa: E402
                              STATIC_PHASES, block_includes, capacitance_deck)
from holsa_meas.spice import run_deck  # noqa: E402

FLO = 400e6
FS = 100e6
IF = 1e6
HARMONICS = (1, 3, 5, 7)

# the I/Q pair's load: the Q core beside the I core, its LO switches open, and the
# longer amplifier wires of the floorplan with the amplifier between the cores
SINGLE_LOAD = """\
xcore tap tan lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
"""
IQ_LOAD = SINGLE_LOAD + """\
xcore_q tap tan 0 0 sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p_q cb_n_q 0 holsa_sc_core
cw_ta_p ta_p 0 25f
cw_ta_n ta_n 0 25f
"""

AMPLIFIER_NOISE = PREAMBLE + STATIC_PHASES + """\
* 50 ohm differential source at {temp} C, noisy or not
vsrc srcp 0 dc 0 ac 0.5
esrc srcn 0 srcp 0 -1
rsp srcp rfp 25 noisy={noisy}
rsn srcn rfn 25 noisy={noisy}
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd 0 holsa_ta
* the core as load, LO static, current sensed into it
vlop lo_p 0 {vdd}
vlon lo_n 0 0
vsnp ta_p tap 0
vsnn ta_n tan 0
xcore tap tan lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
xsf cb_p cb_n outp outn vbp vdd 0 holsa_sf_buffer
cadcp outp 0 1p
cadcn outn 0 1p
hsense sense 0 vsnp 1
hsensen sensen 0 vsnn 1
.options sparse
.control
set num_threads=1
{noise_runs}
.endc
.end
"""

NOISE_RUN = """\
noise v(sense, sensen) vsrc lin 1 {frequency} {frequency}
let density_{order} = onoise_spectrum^2
echo "density_{order} = $&density_{order}"
ac lin 1 {frequency} {frequency}
let gain_{order} = mag(v(sense) - v(sensen))
echo "gain_{order} = $&gain_{order}"
"""

FOLLOWER_NOISE = PREAMBLE + """\
* followers driven from the buffer capacitors' level
vcb mid 0 dc 0 ac 0.5
ecbp cb_p vcm mid 0 1
ecbn cb_n vcm mid 0 -1
xsf cb_p cb_n outp outn vbp vdd 0 holsa_sf_buffer
cadcp outp 0 1p
cadcn outn 0 1p
.options sparse
.control
set num_threads=1
noise v(outp, outn) vcb lin 1 {frequency} {frequency}
let sf_in = inoise_spectrum^2/4
echo "sf_input_density = $&sf_in"
.endc
.end
"""


def iq_deck(deck):
    """The deck with the I/Q pair's load in place of the single core."""
    if SINGLE_LOAD not in deck:
        raise MeasurementError("the deck has no single core to replace")
    return deck.replace(SINGLE_LOAD, IQ_LOAD)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--iq", action="store_true", help="the I/Q pair: two cores, 25% LO windows")
    args = parser.parse_args(argv)
    load = iq_deck if args.iq else (lambda deck: deck)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    settings = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "blocks": block_includes(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "flo": FLO,
    }
    temperature = settings["temp"] + 273.15

    print("noise: amplifier output admittance")
    admittance = run_deck(load(OUTPUT_ADMITTANCE.format(**settings)), folder, "admittance",
                          ["g_us", "c0_ff"])

    print("noise: amplifier current noise at the odd LO harmonics")
    runs = "".join(NOISE_RUN.format(frequency=n * FLO + IF, order=n) for n in HARMONICS)
    names = [f"{kind}_{n}" for n in HARMONICS for kind in ("density", "gain")]
    total = run_deck(load(AMPLIFIER_NOISE.format(noisy=1, noise_runs=runs, **settings)),
                     folder, "amplifier", names)
    quiet = run_deck(load(AMPLIFIER_NOISE.format(noisy=0, noise_runs=runs, **settings)),
                     folder, "amplifier_quiet", names)

    print("noise: follower input noise")
    follower = run_deck(FOLLOWER_NOISE.format(frequency=IF, **settings), folder, "follower",
                        ["sf_input_density"])

    print("noise: core capacitances at the corner")
    names = [f"y_{key}_{part}" for key in CORE_PROBES for part in ("re", "im")]
    capacitances = run_deck(capacitance_deck({**settings, "frequency": IF}), folder, "capacitance", names)

    # Amplifier densities at the odd harmonics
    gains = np.array([total[f"gain_{n}"] for n in HARMONICS])
    excess = np.array([quiet[f"density_{n}"] for n in HARMONICS])
    source = gains ** 2 * noise.source_density()

    # Switch and follower noise against the source noise of both sidebands
    sides = noise.core_capacitances(
        {key: complex(capacitances[f"y_{key}_re"], capacitances[f"y_{key}_im"]) for key in CORE_PROBES}, IF)
    ch, cr, cb = np.mean([sides["p"], sides["n"]], axis=0)
    model = (admittance["c0_ff"] * 1e-15, admittance["g_us"] * 1e-6, ch, cr, cb, FLO, FS)
    if args.iq:
        # Refer to both sidebands, whose gains differ in the I/Q pair
        upper, lower = noise.conversion_gain_iq(IF, gains[0], *model)
        gain_cb = np.sqrt((upper ** 2 + lower ** 2) / 2)
    else:
        gain_cb = noise.conversion_gain(IF, gains[0], *model)
    switches = noise.switch_noise(IF, temperature, FS, sides.values())
    parts = noise.noise_parts(excess, source, switches, follower["sf_input_density"], gain_cb)

    print("nf_db is an estimate from .noise and sampled switch densities, not a periodic noise analysis")
    print(f"gm_ms = {gains[0] * 1e3:.3f}")
    print(f"c0_ff = {admittance['c0_ff']:.2f}")
    print(f"g_us = {admittance['g_us']:.2f}")
    print(f"model_gain_cb_db = {20 * np.log10(gain_cb):.2f}")
    for side, (ch_side, cr_side, cb_side) in sides.items():
        print(f"ch_{side}_ff = {ch_side * 1e15:.1f}")
        print(f"cr_{side}_ff = {cr_side * 1e15:.1f}")
        print(f"cb_{side}_ff = {cb_side * 1e15:.1f}")
    print(f"amplifier_part = {parts['amplifier']:.3f}")
    print(f"switch_part = {parts['switches']:.3f}")
    print(f"follower_part = {parts['follower']:.3f}")
    print(f"nf_db = {noise.noise_figure_db(parts):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
