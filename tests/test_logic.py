"""Phase generator: Icarus benches on the RTL and the gate netlist, and the SPICE writer."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATES = ROOT / "build/logic/holsa_phase_gen.v"
BENCHES = {
    "tb_holsa_phase_gen.sv": "failures",
    "tb_holsa_phase_gen_reset.sv": "unknown_outputs",
}


def simulate(bench, sources, tmp_path, defines=()):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources),
                    str(ROOT / "tests/logic" / bench)], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(binary)], check=True, cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout)
    return result.stdout


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert values, f"bench printed no {name}"
    return int(values[-1])


@pytest.mark.parametrize("bench", BENCHES)
def test_rtl(bench, tmp_path):
    output = simulate(bench, [ROOT / "rtl/holsa_phase_gen.sv"], tmp_path)
    assert figure(output, BENCHES[bench]) == 0


@pytest.mark.parametrize("bench", BENCHES)
def test_gate_netlist(bench, tmp_path):
    assert GATES.is_file(), "run make logic first"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", GATES]
    output = simulate(bench, sources, tmp_path, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    assert figure(output, BENCHES[bench]) == 0


def writer(tmp_path, text):
    source = tmp_path / "in.json"
    if text is not None:
        source.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts/gates_to_spice.py"), str(source),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)


def test_writer_fails_on_missing_json(tmp_path):
    result = writer(tmp_path, None)
    assert result.returncode != 0 and result.stderr.strip()
    assert not (tmp_path / "out.spice").exists()


def test_writer_fails_on_garbled_json(tmp_path):
    result = writer(tmp_path, '{"modules": {"holsa_phase_gen": ')
    assert result.returncode != 0 and result.stderr.strip()
