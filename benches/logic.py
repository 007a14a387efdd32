#!/usr/bin/env python3
"""Phase generator logic benches in Icarus, on the RTL and on the gate netlist."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL = ROOT / "model/holsa_model.sv"
BENCHES = {
    "bench": ("failures", ("tb_holsa_phase_gen.sv", "tb_holsa_model_logic.sv")),
    "reset": ("unknown_outputs", ("tb_holsa_phase_gen_reset.sv",)),
}
IQ_BENCHES = {
    "bench": ("failures", ("tb_holsa_phase_gen_iq.sv",)),
    "reset": ("unknown_outputs", ("tb_holsa_phase_gen_iq_reset.sv",)),
}

# Benches that drive the model, and its settings
# tb_holsa_model_logic.sv reads the file back for its expected samples. Its
# recursion holds only with g = c0 = 0 and follower_gain = 1.
MODEL_BENCHES = {"tb_holsa_model_logic.sv"}
MODEL_PARAMETERS = {
    "gm": 10e-3, "g": 0, "c0": 0, "ch_p": 1e-12, "ch_n": 1e-12,
    "cr_a_p": 0.5e-12, "cr_b_p": 0.5e-12, "cr_a_n": 0.5e-12, "cr_b_n": 0.5e-12,
    "cb_p": 1.5e-12, "cb_n": 1.5e-12, "follower_gain": 1,
}


def simulate(bench, figure, sources, defines, folder, plusargs=()):
    # Name the testbench as the root, since the I/Q generator's RTL reads the
    # single path's source, whose own top module would otherwise be elaborated too
    binary = Path(folder) / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-s", Path(bench).stem, "-o", str(binary),
                    *map(str, sources), str(ROOT / "tests/logic" / bench)], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=ROOT,
                            capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        if line.lstrip().startswith(("FAIL", "FATAL", "ERROR")):
            print(f"  {line.strip()}")
    result.check_returncode()
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if not values:
        raise RuntimeError(f"{bench} printed no {figure}")
    return int(values[-1])


def run(bench, figure, design, defines, folder, parameters=None):
    """Run one testbench on one design, with the model and its settings where the bench needs them."""
    sources, plusargs = list(design), []
    if bench in MODEL_BENCHES:
        if parameters is None:
            parameters = Path(folder) / "model.params"
            parameters.write_text("".join(f"{name} {value:g}\n" for name, value in MODEL_PARAMETERS.items()))
        sources.append(MODEL)
        plusargs.append(f"+params={parameters}")
    return simulate(bench, figure, sources, defines, folder, plusargs)


def designs(iq):
    """The RTL and the gate netlist of one generator, with their sources and defines."""
    name = "holsa_phase_gen_iq" if iq else "holsa_phase_gen"
    rtl = [ROOT / "rtl/holsa_phase_gen.sv"] + ([ROOT / "rtl/holsa_phase_gen_iq.sv"] if iq else [])
    gates = ROOT / f"build/logic/{name}.v"
    return gates, {
        "RTL": (rtl, []),
        "gate netlist": ([KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", gates],
                         ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    }


def main(argv):
    iq = "--iq" in argv[1:]
    arguments = [argument for argument in argv[1:] if argument != "--iq"]
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print("usage: logic.py bench|reset [--iq]", file=sys.stderr)
        return 2
    gates, versions = designs(iq)
    if not gates.is_file():
        print(f"logic: {gates} is missing; run make logic", file=sys.stderr)
        return 1
    figure, benches = (IQ_BENCHES if iq else BENCHES)[arguments[0]]
    counts = {}
    with tempfile.TemporaryDirectory() as folder:
        for design, (sources, defines) in versions.items():
            counts[design] = 0
            for bench in benches:
                print(f"logic: {bench} on the {design}")
                count = run(bench, figure, sources, defines, folder)
                print(f"logic:   {count} {figure}")
                counts[design] += count
    rtl, netlist = counts["RTL"], counts["gate netlist"]
    print(f"{figure}_rtl = {rtl}")
    print(f"{figure}_gates = {netlist}")
    print(f"{figure} = {rtl + netlist}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (subprocess.CalledProcessError, RuntimeError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
