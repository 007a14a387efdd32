"""ngspice decks shared by the command benches."""

import re
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("holsa_bias", "holsa_ta", "holsa_sc_core", "holsa_sf_buffer")

PHASES = ("sa", "sb", "dump_a", "dump_b", "res_a", "res_b")

# port driven, LO switch pair closed, phases held high
CORE_PROBES = {
    "cb_p_idle": ("cb_p", "", ("res_a", "res_b")),
    "cb_n_idle": ("cb_n", "", ("res_a", "res_b")),
    "cb_p_dump_a": ("cb_p", "", ("dump_a", "res_b")),
    "cb_n_dump_a": ("cb_n", "", ("dump_a", "res_b")),
    "cb_p_dump_b": ("cb_p", "", ("dump_b", "res_a")),
    "cb_n_dump_b": ("cb_n", "", ("dump_b", "res_a")),
    "ta_p_idle": ("ta_p", "", ("res_a", "res_b")),
    "ta_n_idle": ("ta_n", "", ("res_a", "res_b")),
    "ta_p_lo": ("ta_p", "p", ("res_a", "res_b")),
    "ta_n_lo": ("ta_n", "p", ("res_a", "res_b")),
}

PREAMBLE = """\
.include {header}
.include {netlist}
{blocks}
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

CORE_CAPACITANCE = PREAMBLE + """\
* copies of the core with static phases, every port at the level of vcm
ecm mid 0 vcm 0 1
{cores}
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
{prints}
.endc
.end
"""

def core_state(name, lo="", closed=()):
    """Port connections of holsa_sc_core with the LO pair and the phases in closed held high."""
    words = ["ta_p_" + name, "ta_n_" + name]
    words += ["vdd" if lo == "p" else "0", "vdd" if lo == "n" else "0"]
    for phase in PHASES:
        high = phase in closed
        words += ["vdd" if high else "0", "0" if high else "vdd"]
    words += ["mid", "cb_p_" + name, "cb_n_" + name, "0"]
    return " ".join(words)


def capacitance_deck(settings):
    """Deck that reads every port admittance that core_capacitances needs, one core copy each."""
    lines = []
    for key, (port, lo, closed) in CORE_PROBES.items():
        lines.append(f"xcore_{key} {core_state(key, lo, closed)} holsa_sc_core")
        for node in ("ta_p", "ta_n", "cb_p", "cb_n"):
            if node == port:
                lines.append(f"vprobe_{key} {node}_{key} mid dc 0 ac 1")
            else:
                lines.append(f"vhold_{node}_{key} {node}_{key} mid 0")
    prints = "\n".join(
        f"let y_{key}_re = real(-i(vprobe_{key}))\n"
        f"let y_{key}_im = imag(-i(vprobe_{key}))\n"
        f"echo \"y_{key}_re = $&y_{key}_re\"\n"
        f"echo \"y_{key}_im = $&y_{key}_im\"" for key in CORE_PROBES)
    return CORE_CAPACITANCE.format(cores="\n".join(lines), prints=prints, **settings)


def defined_subckts(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    return {name.lower() for name in
            re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)}


def block_includes(netlist):
    """Include lines for the blocks that the configuration's netlist leaves out.

    A configuration of one drawn block hands its benches that block alone; the
    other blocks then come from their schematic netlists.
    """
    defined = defined_subckts(netlist)
    lines = []
    for block in BLOCKS:
        if block in defined:
            continue
        path = ROOT / "build/xschem" / f"{block}.spice"
        if not path.is_file():
            raise MeasurementError(f"{path} not found")
        lines.append(f".include {path}")
    return "\n".join(lines)
