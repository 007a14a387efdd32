"""Phase generator: the Icarus benches on the RTL and the gates, and the SPICE writer."""

import importlib.util
import json
import re
import shutil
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


@pytest.mark.parametrize("bench, figure", [("bench", "failures"), ("reset", "unknown_outputs")])
def test_iq_logic_bench(bench, figure):
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), bench, "--iq"],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "tb_holsa_phase_gen_iq" in result.stdout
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


def test_writer_counts_transistors(tmp_path):
    design = {"modules": {"top": {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {"clk": {"direction": "input", "bits": [2]}, "d": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4]}},
        "cells": {"flop": {"type": "sky130_fd_sc_hd__dfrtp_1",
                           "connections": {"CLK": [2], "D": [5], "RESET_B": [3], "Q": [4]}},
                  "driver": {"type": "sky130_fd_sc_hd__inv_2", "connections": {"A": [3], "Y": [5]}}},
        "netnames": {"clk": {"bits": [2]}, "d": {"bits": [3]}, "q": {"bits": [4]}, "d_n": {"bits": [5]}}}}}
    result = writer(tmp_path, json.dumps(design))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "with 2 instances, 32 transistors" in result.stdout


def count_transistors(name):
    text = (ROOT / f"build/logic/{name}.spice").read_text()
    devices, current, top = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            devices[current] = 0
        elif words[:1] == [".ends"]:
            current = None
        elif current == name and line.startswith("X"):
            top.append(words[-1])
        elif current and line.startswith("X") and "fet_01v8" in line:
            devices[current] += 1
    total = sum(devices[kind] for kind in top)
    print(f"{name}: {len(top)} cells, {total} transistors")
    assert top and all(devices[kind] > 0 for kind in top)
    return total


def test_generator_stays_within_its_transistor_budget():
    # x4 RES drivers, clkinv_2 complements and the ring's way back into its sequence
    assert count_transistors("holsa_phase_gen") <= 310


def test_iq_generator_stays_within_its_transistor_budget():
    # two cores' lines, the I ring and the five flops of the Q ring
    assert count_transistors("holsa_phase_gen_iq") <= 586


def test_iq_netlist_keeps_the_rtl_port_order():
    rtl = (ROOT / "rtl/holsa_phase_gen_iq.sv").read_text()
    header = rtl[rtl.index("module holsa_phase_gen_iq ("):rtl.index(");")]
    ports = re.findall(r"(?:input|output)\s+logic\s+(\w+)", header)
    spice = (ROOT / "build/logic/holsa_phase_gen_iq.spice").read_text()
    subckt = next(line.split() for line in spice.splitlines() if line.startswith(".subckt holsa_phase_gen_iq "))
    print(ports)
    assert len(ports) == 28
    assert subckt[2:] == ports + ["vdd", "vss"]


def test_writer_gives_kit_transistors_junction_areas():
    text = (ROOT / "build/logic/holsa_phase_gen.spice").read_text()
    devices = [line for line in text.splitlines() if " sky130_fd_pr__" in line and line.startswith("X")]
    assert devices
    assert all(" ad=" in line and " ps=" in line for line in devices)


def run_mutant(tmp_path, original, replacement):
    rtl = (ROOT / "rtl/holsa_phase_gen.sv").read_text()
    assert original in rtl
    mutant = tmp_path / "mutant.sv"
    mutant.write_text(rtl.replace(original, replacement))
    binary = tmp_path / "mutant.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(mutant),
                    str(ROOT / "tests/logic/tb_holsa_phase_gen.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "failures = 0" not in result.stdout
    return result.stdout


def test_logic_bench_catches_an_overlap(tmp_path):
    gates = ("    holsa_phase_gate #(.WIDTH(1)) sa_gate (.enable(ring[0]), .block(sb), .gate_n(sa_n));\n"
             "    holsa_phase_gate #(.WIDTH(2)) sb_gate (.enable({run, ~ring[0]}), .block(sa), .gate_n(sb_n));\n")
    output = run_mutant(tmp_path, gates, "    assign sa_n = ~ring[0];\n    assign sb_n = ~(run & ~ring[0]);\n")
    assert "SA rose while SB was high" in output or "SB rose while SA was high" in output


def test_logic_bench_catches_sb_in_power_down(tmp_path):
    output = run_mutant(tmp_path, ".enable({run, ~ring[0]})", ".enable({1'b1, ~ring[0]})")
    assert "pd did not reset the outputs" in output


# Switch overlap deck on ideal phases

OVERLAP_DECK = ROOT / "benches/blocks/switch_overlap.sp"
VDD = 1.8
RAMP = 100e-12
FRAME_START = 12.5e-9
PERIOD = 2.5e-9
DELAY = 300e-12
COMPLEMENT_SKEW = 50e-12
LEVEL = 0.3 * VDD + 0.5
LINES = ("sa", "sb", "dump_a", "dump_b", "res_a", "res_b")
PAIRS = {
    "sa_sb": ("sa", (4, 12), "sb", (4, 12)),
    "sb_sa": ("sb", (8, 16), "sa", (8, 16)),
    "sa_dump_a": ("sa", (4, 12), "dump_a", (5, 13)),
    "dump_a_res_a": ("dump_a", (6, 14), "res_a", (6, 14)),
    "res_a_sa": ("res_a", (7, 15), "sa", (8, 16)),
    "sb_dump_b": ("sb", (8, 16), "dump_b", (9, 17)),
    "dump_b_res_b": ("dump_b", (10, 18), "res_b", (10, 18)),
    "res_b_sb": ("res_b", (11, 19), "sb", (12, 20)),
}


def edge(k):
    return FRAME_START + k * PERIOD


def schedule(overlaps):
    """Level crossings of each phase: {name: [(time, rising)]}, from the overlap at each handover."""
    def rise(k, pair):
        return edge(k) + DELAY - overlaps.get((pair, k), -200e-12)

    return {
        "sa": [(edge(0) + DELAY, True), (edge(4) + DELAY, False), (rise(8, "sb_sa"), True),
               (edge(12) + DELAY, False), (rise(16, "sb_sa"), True), (edge(20) + DELAY, False)],
        "sb": [(rise(4, "sa_sb"), True), (edge(8) + DELAY, False), (rise(12, "sa_sb"), True),
               (edge(16) + DELAY, False), (rise(20, "sa_sb"), True)],
        "dump_a": [(edge(k) + DELAY, k % 8 == 5) for k in (5, 6, 13, 14, 21)],
        "res_a": [(rise(6, "dump_a_res_a"), True), (edge(7) + DELAY, False),
                  (rise(14, "dump_a_res_a"), True), (edge(15) + DELAY, False)],
        "dump_b": [(edge(k) + DELAY, k % 8 == 1) for k in (1, 2, 9, 10, 17, 18)],
        "res_b": [(rise(2, "dump_b_res_b"), True), (edge(3) + DELAY, False),
                  (rise(10, "dump_b_res_b"), True), (edge(11) + DELAY, False),
                  (rise(18, "dump_b_res_b"), True), (edge(19) + DELAY, False)],
    }


def expected_overlaps(crossings):
    def find(name, k, rising):
        times = [time for time, up, *_ in crossings[name] if up == rising and edge(k) <= time < edge(k + 1)]
        assert len(times) == 1
        return times[0]

    figures = {}
    for pair, (outgoing, out_edges, incoming, in_edges) in PAIRS.items():
        figures[f"overlap_{pair}_ps"] = max(
            (find(outgoing, fall, False) - find(incoming, rise, True)) * 1e12
            for fall, rise in zip(out_edges, in_edges))
    figures["overlap_worst_ps"] = max(figures.values())
    return figures


def ramps(crossings):
    """Points of ramps at VDD / RAMP that cross LEVEL at the given times.

    A rising crossing may carry the top of its pulse; it is VDD otherwise.
    """
    slope = VDD / RAMP
    points = [(0.0, 0.0)]
    top = VDD
    for time, rising, *peak in sorted(crossings):
        if rising:
            top = peak[0] if peak else VDD
            start = time - LEVEL / slope
        else:
            start = time - (top - LEVEL) / slope
        points += [(start, 0.0 if rising else top), (start + top / slope, top if rising else 0.0)]
    return points


def pwl(points):
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def complement(crossings, skew=COMPLEMENT_SKEW):
    """The mirror of a phase about VDD / 2, later by skew."""
    return [(0.0, VDD)] + [(time + skew, VDD - level) for time, level in ramps(crossings)]


def overlap_deck(crossings, complements=None, left_out=()):
    """The overlap deck with its circuit replaced by ideal phases and a known threshold."""
    complements = complements or {}
    text = OVERLAP_DECK.read_text()
    assert "\n* supply\n" in text and "\n.control\n" in text
    header, rest = text.split("\n* supply\n", 1)
    control = rest[rest.index(".control\n"):]
    header = "\n".join(line for line in header.splitlines() if not line.startswith(".include"))
    circuit = [f".param vdd={VDD}"]
    for name in ("sa", "sb", "dump_a", "dump_b", "res_a", "res_b"):
        circuit.append(f"v{name} {name} 0 pwl({pwl(ramps(crossings[name]))})")
        circuit.append(f"r{name} {name} 0 1meg")
        if f"{name}_b" in left_out:
            continue
        points = complements.get(name) or complement(crossings[name])
        circuit.append(f"v{name}_b {name}_b 0 pwl({pwl(points)})")
        circuit.append(f"r{name}_b {name}_b 0 1meg")
    # carry 100 nA W/L at exactly 0.5 V above VCM
    circuit += ["vth_gate th_gate 0 0",
                "vth_source th_source 0 {vcm_level}",
                "vth_drain th_drain th_source 50m",
                "bth th_drain th_source i = 100n * 4 / 0.15 * exp((v(th_gate) - v(th_source) - 0.5) / 0.04)"]
    return header + "\n" + "\n".join(circuit) + "\n\n" + control


def run_overlap(tmp_path, crossings, **options):
    deck = tmp_path / "overlap.sp"
    deck.write_text(overlap_deck(crossings, **options))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-3000:], result.stderr[-2000:])
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                pass
    return result, figures


KNOWN = {("sa_sb", 4): 80e-12, ("sa_sb", 12): -150e-12, ("sb_sa", 8): -200e-12, ("sb_sa", 16): 30e-12,
         ("dump_a_res_a", 6): -100e-12, ("dump_a_res_a", 14): -60e-12,
         ("dump_b_res_b", 10): 20e-12, ("dump_b_res_b", 18): -40e-12}


def test_overlap_deck_times_known_handovers(tmp_path):
    crossings = schedule(KNOWN)
    result, figures = run_overlap(tmp_path, crossings)
    assert result.returncode == 0
    assert "Error" not in result.stdout
    assert figures["missing"] == 0
    assert figures["vth_mv"] == pytest.approx(500, abs=1)
    expected = expected_overlaps(crossings)
    assert expected["overlap_sa_sb_ps"] == pytest.approx(80)
    assert expected["overlap_sb_sa_ps"] == pytest.approx(30)
    assert expected["overlap_res_a_sa_ps"] == pytest.approx(-2500 + 30)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1), name
    for line in LINES:
        for suffix in ("", "_b"):
            assert figures[f"swing_{line}{suffix}_pct"] == pytest.approx(100, abs=0.5), line + suffix
            assert figures[f"rest_{line}{suffix}_pct"] == pytest.approx(0, abs=0.5), line + suffix
    assert figures["short"] == 0


def test_overlap_deck_fails_on_a_missing_edge(tmp_path):
    crossings = schedule(KNOWN)
    crossings["res_b"] = crossings["res_b"][:4]
    result, figures = run_overlap(tmp_path, crossings)
    assert "missing crossing in DUMP_B to RES_B" in result.stdout
    assert "Error: " in result.stdout
    assert figures.get("missing", 0) >= 1


def test_overlap_deck_fails_on_a_glitch(tmp_path):
    crossings = schedule(KNOWN)
    crossings["res_a"] += [(edge(5) + 1.0e-9, True), (edge(5) + 1.3e-9, False)]
    result, figures = run_overlap(tmp_path, crossings)
    assert figures["overlap_dump_a_res_a_ps"] == pytest.approx(-60, abs=1)
    assert "Error: " in result.stdout
    assert figures.get("missing", 0) >= 1


def with_peaks(crossings, name, peaks):
    """Give the rising crossings of one phase, from the given edges on, their own tops."""
    crossings = dict(crossings)
    changed = []
    for time, rising, *rest in crossings[name]:
        for k, top in peaks.items():
            if rising and edge(k) <= time < edge(k + 1):
                rest = [top]
        changed.append((time, rising, *rest))
    crossings[name] = changed
    return crossings


@pytest.mark.parametrize("peaks", [{9: 0.80 * VDD, 17: 0.95 * VDD}, {9: 0.95 * VDD, 17: 0.80 * VDD}])
def test_overlap_deck_finds_the_lower_peak(tmp_path, peaks):
    crossings = with_peaks(schedule(KNOWN), "dump_b", peaks)
    result, figures = run_overlap(tmp_path, crossings)
    assert figures["missing"] == 0
    assert figures["swing_dump_b_pct"] == pytest.approx(80, abs=0.5)
    assert figures["swing_dump_b_b_pct"] == pytest.approx(80, abs=0.5)
    assert figures["swing_dump_a_pct"] == pytest.approx(100, abs=0.5)
    assert figures["swing_worst_pct"] == pytest.approx(80, abs=0.5)
    assert figures["short"] == 1
    assert "Error: 1 of the swing checks failed" in result.stdout


@pytest.mark.parametrize("late_frame", [0, 1])
def test_overlap_deck_finds_a_late_return(tmp_path, late_frame):
    crossings = schedule(KNOWN)
    # hold RES_A_B low for one more period after one of its windows
    late = edge(7 + 8 * late_frame) + DELAY
    delayed = [(time + PERIOD if time == late else time, rising) for time, rising in crossings["res_a"]]
    result, figures = run_overlap(tmp_path, crossings, complements={"res_a": complement(delayed)})
    assert figures["missing"] == 0
    assert figures["rest_res_a_b_pct"] == pytest.approx(100, abs=0.5)
    assert figures["rest_res_a_pct"] == pytest.approx(0, abs=0.5)
    assert figures["rest_worst_pct"] == pytest.approx(100, abs=0.5)
    assert figures["short"] == 1
    assert "Error: " in result.stdout


def test_overlap_deck_fails_on_a_missing_complement(tmp_path):
    result, figures = run_overlap(tmp_path, schedule(KNOWN), left_out=("sb_b",))
    assert "missing swing of sb" in result.stdout
    assert figures.get("missing", 0) >= 1
    assert "Error: " in result.stdout


# Phase generator driving the model

FAULT = ROOT / "tests/faults/res_ungated.patch"


def load_logic():
    spec = importlib.util.spec_from_file_location("logic_benches", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_bench_catches_ungated_res(tmp_path, capsys):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/holsa_phase_gen.sv", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    logic = load_logic()
    figure, benches = logic.BENCHES["bench"]
    counts = {bench: logic.run(bench, figure, [tmp_path / "rtl/holsa_phase_gen.sv"], [], tmp_path)
              for bench in benches}
    output = capsys.readouterr().out
    print(counts, output)
    assert counts["tb_holsa_model_logic.sv"] > 0
    assert "RES_A rose while DUMP_A was held high" in output
    assert "RES_B rose while DUMP_B was held high" in output


def test_model_bench_catches_a_reset_inside_its_window(tmp_path, capsys):
    rtl = (ROOT / "rtl/holsa_phase_gen.sv").read_text()
    assert rtl.count(".enable({ring[3], ~ring[2]})") == 1
    mutant = tmp_path / "mutant.sv"
    mutant.write_text(rtl.replace(".enable({ring[3], ~ring[2]})", ".enable({ring[3], ring[0]})"))
    failures = load_logic().run("tb_holsa_model_logic.sv", "failures", [mutant], [], tmp_path)
    output = capsys.readouterr().out
    print(output)
    assert failures > 0
    assert "sample 3 at t = 12: got" in output


@pytest.mark.parametrize("text", [None, "gm 10e-3\nch_p one\n", "gm 10e-3\n"])
def test_model_bench_fails_without_its_parameters(tmp_path, text):
    parameters = tmp_path / "model.params"
    if text is not None:
        parameters.write_text(text)
    logic = load_logic()
    try:
        failures = logic.run("tb_holsa_model_logic.sv", "failures", [ROOT / "rtl/holsa_phase_gen.sv"],
                             [], tmp_path, parameters)
    except (subprocess.CalledProcessError, RuntimeError) as error:
        print(error)
        return
    assert failures > 0


# I/Q generator's benches against deliberate bugs, each in a copy of the RTL

def run_iq_mutant(tmp_path, bench, figure, original, replacement):
    rtl = (ROOT / "rtl/holsa_phase_gen_iq.sv").read_text()
    assert rtl.count(original) == 1
    mutant = tmp_path / "holsa_phase_gen_iq.sv"
    mutant.write_text(rtl.replace(original, replacement))
    return load_logic().run(bench, figure, [ROOT / "rtl/holsa_phase_gen.sv", mutant], [], tmp_path)


def test_iq_bench_catches_a_late_entering_bit(tmp_path, capsys):
    # the Q ring's entering bit captured one edge late, as a missed setup would leave it
    failures = run_iq_mutant(tmp_path, "tb_holsa_phase_gen_iq.sv", "failures",
                             "ring_q <= {ring[2:0], ring_q_next};", "ring_q <= {ring[2:0], ring[0]};")
    output = capsys.readouterr().out
    print(output)
    assert failures > 0
    assert "DUMP_B_Q rose while its switch to X was high or falling" in output
    assert "sa went to 1 with its Q line" in output


def test_iq_bench_catches_q_lines_on_the_i_edge(tmp_path, capsys):
    failures = run_iq_mutant(tmp_path, "tb_holsa_phase_gen_iq.sv", "failures",
                             ".run(run_q), .ring(ring_q), .ring_next(ring_q_next)",
                             ".run(run), .ring(ring), .ring_next(ring_next)")
    output = capsys.readouterr().out
    print(output)
    assert failures > 0
    assert "sb_q went to 1 and sb did not follow a quarter period later" in output


def test_iq_reset_test_catches_an_unreset_q_ring(tmp_path, capsys):
    unknown = run_iq_mutant(tmp_path, "tb_holsa_phase_gen_iq_reset.sv", "unknown_outputs",
                            "always_ff @(negedge clk_q or posedge pd)", "always_ff @(negedge clk_q)")
    print(capsys.readouterr().out)
    # every Q line while the clocks are stopped under pd, and no I line
    assert unknown == 12
