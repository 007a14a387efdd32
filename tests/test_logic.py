"""Phase generator: the Icarus benches on the RTL and the gates, and the SPICE writer."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("bench, figure", [("bench", "failures"), ("reset", "unknown_outputs")])
def test_logic_bench(bench, figure):
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), bench],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert f"{figure}_rtl = 0" in result.stdout
    assert f"{figure}_gates = 0" in result.stdout


def test_logic_bench_rejects_an_unknown_bench():
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "unknown"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2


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


def test_writer_gives_kit_transistors_junction_areas():
    text = (ROOT / "build/logic/holsa_phase_gen.spice").read_text()
    devices = [line for line in text.splitlines() if " sky130_fd_pr__" in line and line.startswith("X")]
    assert devices
    assert all(" ad=" in line and " ps=" in line for line in devices)
