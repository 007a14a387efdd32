#!/usr/bin/env python3
"""Phase generator routing, slack and Liberty limits after the stock flow"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ROUTE_LOG = "logs/sky130hd/holsa_phase_gen/base/5_2_route.log"
IQ_ROUTE_LOG = "logs/sky130hd/holsa_phase_gen_iq/base/5_2_route.log"
SLACKS = [
    ("setup_slack_slow_ns", "ss_100C_1v60", "setup"),
    ("hold_slack_slow_ns", "ss_100C_1v60", "hold"),
    ("setup_slack_fast_ns", "ff_n40C_1v95", "setup"),
    ("hold_slack_fast_ns", "ff_n40C_1v95", "hold"),
    ("setup_slack_ss_n40C_1v60_ns", "ss_n40C_1v60", "setup"),
    ("hold_slack_ss_n40C_1v60_ns", "ss_n40C_1v60", "hold"),
]
PATH_TYPES = {"setup": "max", "hold": "min"}
LIMITS = [
    ("slew_slack_slow_ns", "ss_100C_1v60", "slew"),
    ("capacitance_slack_slow_pf", "ss_100C_1v60", "capacitance"),
    ("slew_slack_fast_ns", "ff_n40C_1v95", "slew"),
    ("capacitance_slack_fast_pf", "ff_n40C_1v95", "capacitance"),
    ("slew_slack_ss_n40C_1v60_ns", "ss_n40C_1v60", "slew"),
    ("capacitance_slack_ss_n40C_1v60_pf", "ss_n40C_1v60", "capacitance"),
]


def route_violations(log):
    counts = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log))
    if not counts:
        raise ValueError("the router log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log[counts[-1].end():]:
        raise ValueError("the router log ends before detailed routing completed")
    return int(counts[-1].group(1))


def worst_slack(report, check):
    if not re.search(rf"^Path Type: {PATH_TYPES[check]}$", report, re.MULTILINE):
        raise ValueError(f"the report has no {check} path")
    slacks = []
    for value, state in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", report, re.MULTILINE):
        slack = float(value)
        if (slack < 0 and state == "MET") or (slack > 0 and state == "VIOLATED"):
            raise ValueError(f"slack {value} is marked {state}")
        slacks.append(slack)
    if not slacks:
        raise ValueError(f"the report has no {check} slack")
    return min(slacks)


def limit_slack(report, check):
    slacks = re.findall(rf"^max {check} slack (-?\d+\.\d+)$", report, re.MULTILINE)
    if len(slacks) != 1:
        raise ValueError(f"the report has no single {check} slack")
    return float(slacks[0])


def read_figure(work, name, route_log=ROUTE_LOG):
    if name == "route_violations":
        return route_violations((work / route_log).read_text())
    for figure, corner, check in LIMITS:
        if figure == name:
            return limit_slack((work / "timing" / f"{corner}_limits.rpt").read_text(), check)
    corner, check = next((corner, check) for figure, corner, check in SLACKS if figure == name)
    return worst_slack((work / "timing" / f"{corner}_{check}.rpt").read_text(), check)


def main(argv):
    iq = "--iq" in argv[1:]
    if any(argument != "--iq" for argument in argv[1:]):
        print("usage: flow.py [--iq]", file=sys.stderr)
        return 2
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / ("build/flow_iq" if iq else "build/flow")

    # Run the flow
    command = [sys.executable, str(ROOT / "flow/run.py"), "--work", str(work)] + (["--iq"] if iq else [])
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        print("flow: the flow failed, so no figure is printed", file=sys.stderr)
        return 1

    # Read the router's count, and the slack and Liberty limits of each corner
    failed = False
    for name in ["route_violations", *(figure for figure, _, _ in SLACKS + LIMITS)]:
        try:
            value = read_figure(work, name, IQ_ROUTE_LOG if iq else ROUTE_LOG)
        except (OSError, ValueError) as error:
            print(f"flow: no {name}: {error}", file=sys.stderr)
            failed = True
            continue
        if name == "route_violations":
            print(f"{name} = {value}")
        elif name.endswith("_pf"):
            print(f"{name} = {value:.5f}")
        else:
            print(f"{name} = {value:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
