#!/usr/bin/env python3
"""HOLSA noise-figure estimate (double sideband, 1 MHz IF)."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from holsa_meas import MeasurementError  # noqa: E402
from holsa_meas import noise  # noqa: E402
from holsa_meas.spice import run_deck  # noqa: E402

FLO = 400e6
FS = 100e6
IF = 1e6
HARMONICS = (1, 3, 5, 7)

PREAMBLE = """\
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
vpd pd 0 0
xbias pd vbp vbp_in vbn_in vbp_cas vbn_cas vcm vref vdd 0 holsa_bias
"""

STATIC_PHASES = """\
vsa sa 0 {vdd}
vsab sa_b 0 0
vsb sb 0 0
vsbb sb_b 0 {vdd}
vda dump_a 0 0
vdab dump_a_b 0 {vdd}
vdb dump_b 0 0
vdbb dump_b_b 0 {vdd}
vra res_a 0 0
vrab res_a_b 0 {vdd}
vrb res_b 0 0
vrbb res_b_b 0 {vdd}
"""

OUTPUT_ADMITTANCE = PREAMBLE + STATIC_PHASES + """\
* amplifier outputs driven differentially, LO switches open
rsp rfp 0 25
rsn rfn 0 25
xta rfp rfn ta_p ta_n vbp_in vbn_in vbp_cas vbn_cas vbp vref vtrim vtrim vdd 0 holsa_ta
vlop lo_p 0 0
vlon lo_n 0 0
xcore tap tan lo_p lo_n sa sa_b sb sb_b dump_a dump_a_b dump_b dump_b_b res_a res_a_b
+ res_b res_b_b vcm cb_p cb_n 0 holsa_sc_core
vdrp ta_p mid dc 0 ac 0.5
vdrn ta_n mid dc 0 ac -0.5
vtap tap ta_p 0
vtan tan ta_n 0
ecm mid 0 vcm 0 1
.control
set num_threads=1
ac lin 1 {flo} {flo}
let y = i(vdrn) - i(vdrp)
let g_us = real(y)*1e6
let c0_ff = imag(y)/(2*pi*{flo})*1e15
echo "g_us = $&g_us"
echo "c0_ff = $&c0_ff"
.endc
.end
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


def capacitance(netlist, instance):
    """Capacitance of a MIM capacitor of holsa_sc_core, from W, L and m in the netlist.

    The kit's typical 2 fF/um^2 is used at every corner. The sampled densities
    go as 1/C, so the estimate reads about 12% high at the corners with high
    capacitance and as much low at those with low capacitance.
    """
    text = Path(netlist).read_text().lower()
    inside = text.split(".subckt holsa_sc_core", 1)
    if len(inside) < 2:
        raise MeasurementError("holsa_sc_core is not in the netlist")
    body = inside[1].split(".ends", 1)[0].replace("\n+", " ")
    for line in body.splitlines():
        words = line.split()
        if words and words[0] == instance.lower():
            values = dict(word.split("=", 1) for word in words if "=" in word)
            width, length = float(values["w"]), float(values["l"])
            count = float(values.get("m", "1"))
            return 2e-15 * (width + 0.15) * (length + 0.15) * count
    raise MeasurementError(f"no capacitor {instance} in holsa_sc_core")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    settings = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "flo": FLO,
    }
    temperature = settings["temp"] + 273.15

    print("noise: amplifier output admittance")
    admittance = run_deck(OUTPUT_ADMITTANCE.format(**settings), folder, "admittance",
                          ["g_us", "c0_ff"])

    print("noise: amplifier current noise at the odd LO harmonics")
    runs = "".join(NOISE_RUN.format(frequency=n * FLO + IF, order=n) for n in HARMONICS)
    names = [f"{kind}_{n}" for n in HARMONICS for kind in ("density", "gain")]
    total = run_deck(AMPLIFIER_NOISE.format(noisy=1, noise_runs=runs, **settings),
                     folder, "amplifier", names)
    quiet = run_deck(AMPLIFIER_NOISE.format(noisy=0, noise_runs=runs, **settings),
                     folder, "amplifier_quiet", names)

    print("noise: follower input noise")
    follower = run_deck(FOLLOWER_NOISE.format(frequency=IF, **settings), folder, "follower",
                        ["sf_input_density"])

    # Amplifier with harmonic folding
    gains = np.array([total[f"gain_{n}"] for n in HARMONICS])
    excess = np.array([quiet[f"density_{n}"] for n in HARMONICS])
    source = gains ** 2 * noise.source_density()
    factor_amplifier = noise.folded_noise_factor(excess, source)

    # Switch and follower noise referred to the source through the model gain
    ch = capacitance(settings["netlist"], "xch_p")
    cr = capacitance(settings["netlist"], "xcr_a_p")
    cb = capacitance(settings["netlist"], "xcb_p")
    gain_cb = noise.conversion_gain(IF, gains[0], admittance["c0_ff"] * 1e-15,
                                    admittance["g_us"] * 1e-6, ch, cr, cb, FLO, FS)
    source_at_cb = noise.source_density() * gain_cb ** 2
    part_switches = noise.switch_noise(IF, temperature, FS, ch, cr, cb) / source_at_cb
    part_follower = follower["sf_input_density"] / source_at_cb

    factor = factor_amplifier + part_switches + part_follower
    print("nf_db is an estimate from .noise and sampled switch densities, not a periodic noise analysis")
    print(f"gm_ms = {gains[0] * 1e3:.3f}")
    print(f"c0_ff = {admittance['c0_ff']:.2f}")
    print(f"g_us = {admittance['g_us']:.2f}")
    print(f"model_gain_cb_db = {20 * np.log10(gain_cb):.2f}")
    print(f"amplifier_part = {factor_amplifier - 1:.3f}")
    print(f"switch_part = {part_switches:.3f}")
    print(f"follower_part = {part_follower:.3f}")
    print(f"nf_db = {10 * np.log10(factor):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
