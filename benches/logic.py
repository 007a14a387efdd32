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
BENCHES = {
    "bench": ("tb_holsa_phase_gen.sv", "failures"),
    "reset": ("tb_holsa_phase_gen_reset.sv", "unknown_outputs"),
}


def simulate(bench, figure, sources, defines, folder):
    binary = Path(folder) / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources),
                    str(ROOT / "tests/logic" / bench)], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, cwd=ROOT,
                            capture_output=True, text=True)
    values = re.findall(rf"^{figure} = (\d+)$", result.stdout, re.MULTILINE)
    if not values:
        raise RuntimeError(f"{bench} printed no {figure}")
    return int(values[-1])


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print("usage: logic.py bench|reset", file=sys.stderr)
        return 2
    bench, figure = BENCHES[argv[1]]
    gates = ROOT / "build/logic/holsa_phase_gen.v"
    if not gates.is_file():
        print(f"logic: {gates} is missing; run make logic", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory() as folder:
        print(f"logic: {bench} on the RTL")
        rtl = simulate(bench, figure, [ROOT / "rtl/holsa_phase_gen.sv"], [], folder)
        print(f"logic: {bench} on the gate netlist")
        netlist = simulate(bench, figure,
                           [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", gates],
                           ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], folder)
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
