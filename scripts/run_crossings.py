#!/usr/bin/env python3
"""Corner crossings runner"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = "benches/crossings.toml"
SIGNOFF = "signoff/holsa.toml"
CORNERS = ["ff_low_hot", "ss_cold_rc_low", "ff_hot_rc_high"]
# Run the noise estimate on the schematic, where the specification defines it
SCHEMATIC = {"noise"}
BENCHES = ["loop", "startup", "switches", "sf_buffer", "lo_buffer", "phase_gen", "noise",
           "conversion", "powerdown"]
OUT = ROOT / "build" / "crossings"

# HOLSA-IQ's set, chosen by --iq
IQ_CROSSINGS = "benches/crossings_iq.toml"
IQ_SIGNOFF = "signoff/holsa_iq.toml"
IQ_BENCHES = ["quadrature", "conversion", "powerdown"]
IQ_OUT = ROOT / "build" / "crossings_iq"

# Figures of the table: bench, figure, how several values reduce, bound, source
# A bound is (sense, value, origin); None prints the figure for comparison only.
FIGURES = [
    ("loop", "phase_margin_deg", "min", (">=", 45, "specification"), "CMFB phase margin (deg)"),
    ("loop", "crossing_p", "min", None, "CMFB crossing, lo_p high (Hz)"),
    ("startup", "iref_ua", "min", (">=", 2, "specification"), "reference current after ramps and release (uA)"),
    ("startup", "iref_off_ua", "max", None, "reference current in power-down (uA)"),
    ("switches", "ron_lo_ohm", "max", None, "LO switch on-resistance (ohm)"),
    ("switches", "ron_sa_ohm", "max", None, "SA, SB on-resistance (ohm)"),
    ("switches", "ron_dump_ohm", "max", None, "DUMP on-resistance (ohm)"),
    ("switches", "ron_res_ohm", "max", None, "RES on-resistance (ohm)"),
    ("switches", "core_transimpedance_ohm", "min", None, "core transimpedance (ohm)"),
    ("switches", "cb_cm_v", "min", None, "CB common mode (V)"),
    ("sf_buffer", "sf_gain_db", "min", None, "follower gain (dB)"),
    ("sf_buffer", "sf_out_cm_v", "min", None, "follower output common mode (V)"),
    ("sf_buffer", "sf_vsd_src_v", "min", None, "current source VSD (V)"),
    ("sf_buffer", "idd_ma", "max", None, "follower supply current (mA)"),
    ("lo_buffer", "lo_skew_ps", "max", ("<=", 25, "plan"), "lo_p/lo_n crossing skew (ps)"),
    ("lo_buffer", "lo_cross_v", "all", None, "crossing voltage, rise and fall (V)"),
    ("lo_buffer", "idd_pd_ua", "max", ("<=", 0.4, "plan"), "power-down current, LO high or low (uA)"),
    ("lo_buffer", "idd_ma", "max", None, "active supply current (mA)"),
    ("phase_gen", "missing", "max", ("<=", 0, "bench"), "events not found"),
    ("phase_gen", "overlap_a_ns", "max", ("<=", 0, "bench"), "DUMP_A and RES_A overlap (ns)"),
    ("phase_gen", "res_a_gap_ps", "min", (">=", 0, "bench"), "DUMP_A fall to RES_A rise (ps)"),
    ("phase_gen", "skew_sa_fall_ps", "max", None, "SA rise to SA_B fall (ps)"),
    ("phase_gen", "idd_ua", "max", None, "supply current, running (uA)"),
    ("noise", "nf_db", "max", ("<=", 13, "specification"), "DSB noise figure, estimate (dB)"),
    ("noise", "switch_part", "max", None, "switch part of the noise factor"),
    ("noise", "gm_ms", "min", None, "amplifier gm per half (mS)"),
    ("noise", "c0_ff", "max", None, "C0 per amplifier output (fF)"),
    ("noise", "g_us", "max", None, "amplifier output conductance (uS)"),
    ("conversion", "gain_db", "min", (">=", 24, "specification"), "conversion gain (dB)"),
    ("conversion", "cm_drift_mv", "max", ("<=", 1, "post"), "output CM drift over the window (mV)"),
    ("conversion", "offset_mv", "max", None, "differential offset (mV)"),
    ("conversion", "active_mw", "max", None, "active supply power (mW)"),
    ("powerdown", "idd_ua", "max", ("<=", 2, "specification"), "power-down current, LO high or low (uA)"),
    ("powerdown", "active_ma", "min", None, "active current before pd (mA)"),
]

IQ_FIGURES = [
    ("quadrature", "overlap_worst_ps", "max", ("<=", 0, "project"), "worst overlap of adjacent LO phases (ps)"),
    ("quadrature", "quad_error_deg", "max", None, "quadrature error (deg)"),
    ("quadrature", "gain_error_db", "max", None, "Q against I window gain error (dB)"),
    ("quadrature", "idd_ma", "max", None, "supply current, running (mA)"),
    ("quadrature", "vth_switch_v", "min", None, "LO switch threshold (V)"),
    ("conversion", "gain_db", "min", (">=", 24, "specification"), "conversion gain of the weaker path (dB)"),
    ("conversion", "gain_i_db", "min", None, "I path gain (dB)"),
    ("conversion", "gain_q_db", "min", None, "Q path gain (dB)"),
    ("conversion", "image_rejection_db", "min", (">=", 30, "project"), "image rejection (dB)"),
    ("conversion", "q_phase_deg", "all", None, "phase of Q against I (deg)"),
    ("conversion", "cm_drift_i_mv", "max", ("<=", 1, "post"), "I output CM drift over the window (mV)"),
    ("conversion", "cm_drift_q_mv", "max", ("<=", 1, "post"), "Q output CM drift over the window (mV)"),
    ("conversion", "active_mw", "max", None, "active supply power (mW)"),
    ("powerdown", "idd_ua", "max", ("<=", 2, "specification"), "power-down current, lo2x high or low (uA)"),
    ("powerdown", "active_ma", "min", None, "active current before pd (mA)"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf"
LOG_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
SUMMARY_PAIR = re.compile(rf"([A-Za-z_]\w*)=({NUMBER})")


def figures_of(text, logs):
    """Every value printed under each name, run logs first, the summary line for the rest."""
    values = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = LOG_LINE.match(line)
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    for line in text.splitlines():
        if ":" not in line:
            continue
        for name, value in SUMMARY_PAIR.findall(line.split(":", 1)[1]):
            values.setdefault(name, [float(value)])
    return values


def reduce(values, how):
    if not values or any(math.isnan(value) for value in values):
        return None
    if how == "min":
        return min(values)
    if how == "max":
        return max(values)
    return values


def judge(value, bound):
    if value is None:
        return "no figure"
    if bound is None:
        return ""
    sense, limit, _ = bound
    worst = min(value) if isinstance(value, list) else value
    if sense == "<=":
        worst = max(value) if isinstance(value, list) else value
        return "met" if worst <= limit else "missed"
    return "met" if worst >= limit else "missed"


def show(value):
    if value is None:
        return "none"
    if isinstance(value, list):
        return ", ".join(show(item) for item in value)
    if value != 0 and (abs(value) >= 1e5 or abs(value) < 1e-3):
        return f"{value:.3g}"
    return f"{value:.4g}"


def git_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return commit + ("+changes" if dirty else "")


class Job:
    def __init__(self, config, bench, corner):
        self.config = config
        self.bench = bench
        self.corner = corner
        self.command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
        self.core = "schematic" if bench in SCHEMATIC else "extracted"
        if bench in SCHEMATIC:
            self.command.append("--schematic")
        self.name = f"{Path(config).stem}.{bench}.{corner}"
        self.log = OUT / "logs" / f"{self.name}.log"

    def start(self):
        self.log.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.log, "w")
        self.began = time.time()
        self.process = subprocess.Popen(self.command, cwd=ROOT, stdout=self.handle,
                                        stderr=subprocess.STDOUT, text=True)

    def finish(self, status, usage):
        self.handle.close()
        self.seconds = time.time() - self.began
        self.cpu = usage.ru_utime + usage.ru_stime
        self.returncode = os.waitstatus_to_exitcode(status)

        # Copy the run logs now, because the next run of this bench empties its folder
        folder = ROOT / "build" / "signoff" / f"{Path(self.config).stem}.sim.{self.bench}"
        logs = sorted(path for path in folder.rglob("*.log")
                      if self.corner in path.parts and "cells" not in path.parts)
        copies = []
        for index, log in enumerate(logs):
            copy = OUT / "logs" / f"{self.name}.{index}.{log.name}"
            shutil.copyfile(log, copy)
            copies.append(copy)
        self.values = figures_of(self.log.read_text(errors="replace"), copies)


def run(jobs, parallel):
    waiting = list(jobs)
    running = {}
    done = []
    while waiting or running:
        busy = {job.bench for job in running.values()}
        for job in list(waiting):
            if len(running) >= parallel:
                break
            if job.bench in busy:
                continue
            waiting.remove(job)
            job.start()
            running[job.process.pid] = job
            busy.add(job.bench)
            print(f"crossings: started {' '.join(job.command)}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        job = running.pop(pid, None)
        if job is None:
            continue
        job.finish(status, usage)
        done.append(job)
        state = "ok" if job.returncode == 0 else f"exit {job.returncode}"
        print(f"crossings: {job.name} {state}, {job.cpu / 60:.2f} CPU-min", flush=True)
    return done


def write_results(done, corners, commit):
    by_run = {(job.bench, job.corner): job for job in done}
    columns = [corner for corner in ["tt"] + corners if any(job.corner == corner for job in done)]

    # CSV of every figure
    with open(OUT / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "corner", "value", "bound", "status", "config"])
        for bench, figure, how, bound, _ in FIGURES:
            for corner in columns:
                job = by_run.get((bench, corner))
                if job is None:
                    continue
                value = reduce(job.values.get(figure), how) if job.returncode == 0 else None
                limit = "" if bound is None else f"{bound[0]} {bound[1]}"
                writer.writerow([bench, figure, corner, show(value), limit, judge(value, bound),
                                 job.config])

    # Markdown table
    schematic = sorted(SCHEMATIC & {job.bench for job in done})
    cores = (f"The core is extracted except in {', '.join(schematic)}, which runs every block "
             "as schematic." if schematic else "The drawn blocks are extracted in every run.")
    lines = [
        "<!-- Generated by scripts/run_crossings.py (make crossings); do not edit. -->",
        "",
        f"Commit {commit}, `signoff sim CONFIG BENCH --corner CORNER --samples 0`, "
        f"tt from {SIGNOFF}, the crossings from {CROSSINGS}. {cores}",
        "",
        "| Bench | Figure | Bound | " + " | ".join(columns) + " |",
        "|---" * (3 + len(columns)) + "|",
    ]
    for bench, figure, how, bound, about in FIGURES:
        cells = []
        for corner in columns:
            job = by_run.get((bench, corner))
            if job is None:
                cells.append("not run")
                continue
            if job.returncode != 0:
                cells.append(f"failed (exit {job.returncode})")
                continue
            value = reduce(job.values.get(figure), how)
            status = judge(value, bound)
            cells.append(show(value) + (" **missed**" if status == "missed" else "")
                         + (" **no figure**" if status == "no figure" else ""))
        limit = "" if bound is None else f"{bound[0]} {bound[1]} ({bound[2]})"
        lines.append(f"| {bench} | {about} | {limit} | " + " | ".join(cells) + " |")
    lines += ["", "| Run | Core | Exit | CPU-min | Wall s | Failure |", "|---|---|---|---|---|---|"]
    for job in done:
        failure = ""
        if job.returncode != 0:
            output = job.log.read_text(errors="replace").splitlines() or ["no output"]
            failure = output[0].split(": ", 1)[-1].split("; see ")[0].replace("|", "/")
        lines.append(f"| {job.name} | {job.core} | {job.returncode} | {job.cpu / 60:.2f} "
                     f"| {job.seconds:.0f} | {failure} |")
    total = sum(job.cpu for job in done) / 60
    lines += ["", f"CPU time of the whole set: {total:.1f} min."]
    (OUT / "crossings.md").write_text("\n".join(lines) + "\n")
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--benches", nargs="+", metavar="BENCH",
                        choices=BENCHES + [bench for bench in IQ_BENCHES if bench not in BENCHES],
                        help=f"default {' '.join(BENCHES)}, or with --iq {' '.join(IQ_BENCHES)}")
    parser.add_argument("--iq", action="store_true",
                        help=f"run HOLSA-IQ's benches with {IQ_CROSSINGS}, tt from {IQ_SIGNOFF}")
    parser.add_argument("--tt", action="store_true", help="also run each bench at tt for comparison")
    parser.add_argument("--parallel", type=int, default=2, choices=[1, 2])
    args = parser.parse_args()

    # Switch to HOLSA-IQ's configurations, figures and folder
    global CROSSINGS, SIGNOFF, FIGURES, OUT
    benches = args.benches or (IQ_BENCHES if args.iq else BENCHES)
    if args.iq:
        CROSSINGS, SIGNOFF, FIGURES, OUT = IQ_CROSSINGS, IQ_SIGNOFF, IQ_FIGURES, IQ_OUT
    stray = [bench for bench in benches if bench not in (IQ_BENCHES if args.iq else BENCHES)]
    if stray:
        parser.error(f"not in this set: {' '.join(stray)}")

    if shutil.which("signoff") is None:
        sys.exit("crossings: signoff is not on PATH")
    commit = git_commit()
    OUT.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(OUT / "logs", ignore_errors=True)

    # Pair the long benches so that two different ones run at once
    jobs = [Job(CROSSINGS, bench, corner) for corner in args.corners for bench in benches]
    if args.tt:
        jobs += [Job(SIGNOFF, bench, "tt") for bench in benches]
    jobs.sort(key=lambda job: job.bench not in ("conversion", "powerdown"))

    print(f"crossings: {len(jobs)} runs at commit {commit}", flush=True)
    done = run(jobs, args.parallel)
    total = write_results(done, list(args.corners), commit)
    failed = [job.name for job in done if job.returncode != 0]
    print(f"crossings: wrote {OUT / 'crossings.md'}, {total:.1f} CPU-min in all", flush=True)
    if failed:
        print(f"crossings: runs that failed: {', '.join(failed)}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
