#!/usr/bin/env python3
"""HOLSA phase generator flow"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
DESIGN = "holsa_phase_gen"
NETLIST = ROOT / "build/logic/holsa_phase_gen.v"
NETLIST_SOURCES = [ROOT / "rtl/holsa_phase_gen.sv", ROOT / "synth/holsa_phase_gen.ys"]
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/holsa_phase_gen.sdc"
CLOCKS = ("clk",)

# The I/Q generator, selected by --iq
IQ_DESIGN = {
    "DESIGN": "holsa_phase_gen_iq",
    "NETLIST": ROOT / "build/logic/holsa_phase_gen_iq.v",
    "NETLIST_SOURCES": [ROOT / "rtl/holsa_phase_gen.sv", ROOT / "rtl/holsa_phase_gen_iq.sv",
                        ROOT / "synth/holsa_phase_gen_iq.ys"],
    "CONFIG": ROOT / "flow/holsa_phase_gen_iq.mk",
    "SDC": ROOT / "flow/holsa_phase_gen_iq.sdc",
    "CLOCKS": ("clk_i", "clk_q"),
}
STAGES = [
    ("synth", "synthesis"),
    ("floorplan", "floorplan"),
    ("place", "placement"),
    ("cts", "clock tree"),
    ("route", "routing"),
    ("finish", "final report and GDS"),
]
TIMING_CORNERS = ["ss_100C_1v60", "ff_n40C_1v95", "ss_n40C_1v60"]
OUTPUTS = ["logs", "objects", "reports", "results", "timing"]


def results(work):
    return work / "results/sky130hd" / DESIGN / "base"


def check_netlist_is_current():
    if not NETLIST.is_file():
        raise RuntimeError(f"{NETLIST.relative_to(ROOT)} is missing, run make logic first")
    for source in NETLIST_SOURCES:
        if source.stat().st_mtime > NETLIST.stat().st_mtime:
            raise RuntimeError(f"{NETLIST.relative_to(ROOT)} is older than {source.relative_to(ROOT)}, "
                               "run make logic first")


def flow_environment():
    # Drop the calling make's flags, so that its command-line variables
    # and job server stay out of the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES")}
    environment["FLOW_HOME"] = str(FLOW_HOME)
    environment["PDK_ROOT"] = str(PDK_ROOT)
    return environment


def run_stage(work, target):
    # Hold the synthesis checkpoint as up to date. With SYNTH_NETLIST_FILES the
    # flow copies the netlist and never writes its canonical RTLIL, so each
    # later make would otherwise run every stage again from synthesis.
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", target]
    if target != "synth":
        command[1:1] = ["-o", str(results(work) / "1_1_yosys_canonicalize.rtlil")]

    log = work / f"make_{target}.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=flow_environment(),
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise RuntimeError(f"make {target} failed, see {log}\n" + "\n".join(tail))


def net_name(text):
    return text.strip().lstrip("\\")


def read_netlist(text):
    """Return each instance's cell and pin nets, and the pairs of nets joined by assign."""
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)|//[^\n]*|\bendmodule\b", "", text, flags=re.DOTALL)
    instances = {}
    aliases = []
    for statement in text.split(";"):
        words = statement.split(None, 1)
        if not words or words[0] in ("module", "input", "output", "inout", "wire", "reg"):
            continue
        if words[0] == "assign":
            left, right = words[1].split("=", 1)
            aliases.append((net_name(left), net_name(right)))
            continue
        instance = re.fullmatch(r"\s*(\S+)\s+(\S+)\s*\((.*)\)\s*", statement, re.DOTALL)
        if not instance:
            raise ValueError(f"unreadable netlist statement: {statement.strip()[:80]}")
        cell, name, connections = instance.groups()
        pins = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections)}
        instances[net_name(name)] = (cell, pins)
    return instances, aliases


def cell_size(cell):
    size = re.fullmatch(r"(.+)_(\d+)", cell)
    return (size.group(1), int(size.group(2))) if size else (cell, 0)


def netlist_changes(project, final):
    """List every cell of the project netlist that the flow removed, shrank, swapped or rewired."""
    project_instances, project_aliases = read_netlist(project)
    final_instances, final_aliases = read_netlist(final)

    # Join the nets that an assign merges
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in project_aliases + final_aliases:
        parent[root(left)] = root(right)

    # Compare each cell and pin
    # The clock tree moves every clock pin onto a leaf net of its own, so
    # clock pins are not compared.
    clocks = {root(clock) for clock in CLOCKS}
    changes = []
    for name, (cell, pins) in project_instances.items():
        if name not in final_instances:
            changes.append(f"{name} ({cell}) was removed")
            continue
        final_cell, final_pins = final_instances[name]
        family, drive = cell_size(cell)
        final_family, final_drive = cell_size(final_cell)
        if final_family != family or final_drive < drive:
            changes.append(f"{name} is {final_cell}, not {cell}")
        for pin, net in pins.items():
            if root(net) in clocks:
                continue
            final_net = final_pins.get(pin)
            if final_net is None or root(final_net) != root(net):
                changes.append(f"{name}/{pin} is on {final_net}, not {net}")
    return changes


def time_corner(work, corner):
    liberty = KIT_LIB / f"sky130_fd_sc_hd__{corner}.lib"
    if not liberty.is_file():
        raise RuntimeError(f"{liberty} is missing")
    environment = dict(os.environ,
                       HOLSA_LIBERTY=str(liberty),
                       HOLSA_NETLIST=str(results(work) / "6_final.v"),
                       HOLSA_SPEF=str(results(work) / "6_final.spef"),
                       HOLSA_SDC=str(SDC),
                       HOLSA_DESIGN=DESIGN,
                       HOLSA_REPORT=str(work / "timing" / corner))
    log = work / "timing" / f"{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/slack.tcl")],
                                cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"sta failed at {corner}, see {log}")


def main():
    parser = argparse.ArgumentParser(description="Run the phase generator through the stock flow.")
    parser.add_argument("--work", type=Path, default=None,
                        help="work folder for the flow's logs, reports and results")
    parser.add_argument("--iq", action="store_true", help="run the I/Q generator, holsa_phase_gen_iq")
    arguments = parser.parse_args()
    if arguments.iq:
        globals().update(IQ_DESIGN)
    work = (arguments.work or ROOT / ("build/flow_iq" if arguments.iq else "build/flow")).resolve()
    print(f"flow: {DESIGN}", flush=True)

    # Stop on a missing or stale gate netlist
    check_netlist_is_current()

    # Start from an empty work folder
    for name in OUTPUTS:
        shutil.rmtree(work / name, ignore_errors=True)
    (work / "timing").mkdir(parents=True)

    # Run the stock flow
    for target, step in STAGES:
        print(f"flow: {step}", flush=True)
        run_stage(work, target)

    # Check that every gate and line driver survived
    print("flow: checking the routed netlist against the project's own", flush=True)
    changes = netlist_changes(NETLIST.read_text(), (results(work) / "6_final.v").read_text())
    if changes:
        raise RuntimeError("the flow changed the gate netlist:\n" + "\n".join(changes))

    # Time the routed block at each corner
    for corner in TIMING_CORNERS:
        print(f"flow: timing at {corner}", flush=True)
        time_corner(work, corner)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.1f} CPU-s (user and system, children)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
