#!/usr/bin/env python3
"""Conversion gain compression"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

# import the crossings runner from beside this script, also under pytest
sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_crossings import figures_of, git_commit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/compression.toml"
DECK = ROOT / "benches" / "conversion.sp"
OUT = ROOT / "build" / "compression"
RESULTS = OUT / "results.csv"
DOC = ROOT / "doc" / "compression.md"
PLOT = ROOT / "doc" / "plots" / "gain_vs_amplitude.png"
CORNER = "tt"
PARALLEL = 3
SOURCE_OHM = 50.0
DROP_DB = 1.0
COLUMNS = ["bench", "amplitude_v", "status", "gain_db", "output_v", "offset_mv", "cm_drift_mv",
           "cpu_min", "core", "commit", "reason"]
OWN_FILES = ["scripts/run_compression.py", "benches/compression.toml"]

VIN = re.compile(r"^(\.param\b.*\bvin=)(\S+)", re.MULTILINE)
AMPLITUDE = re.compile(r"--amplitude\s+(\S+)")
CORE_SOURCE = re.compile(r"^\* holsa_sc_core(, extracted)?", re.MULTILINE)


class CompressionError(RuntimeError):
    """A results file is missing or garbled, or the sweep can't give the point."""


def compression_point(amplitudes, gains_db, drop_db=DROP_DB):
    """Input amplitude where the gain has fallen drop_db below that of the smallest input.

    Returns (amplitude, small-signal gain). The amplitude is None when the gain stays within
    drop_db over the whole sweep; it is interpolated linearly in dB against log amplitude
    between the two swept points around the first crossing.
    """
    points = sorted(zip(amplitudes, gains_db))
    if len(points) < 2:
        raise CompressionError("fewer than two swept points")
    if any(not (amplitude > 0 and math.isfinite(amplitude) and math.isfinite(gain))
           for amplitude, gain in points):
        raise CompressionError("an amplitude is not positive or a gain is not finite")
    if len({amplitude for amplitude, _ in points}) < len(points):
        raise CompressionError("an amplitude is swept twice")
    small_signal = points[0][1]
    target = small_signal - drop_db

    # find the first pair that brackets the target
    for (low, gain_low), (high, gain_high) in zip(points, points[1:]):
        if gain_high > target:
            continue
        share = (gain_low - target) / (gain_low - gain_high)
        return 10 ** (math.log10(low) + share * (math.log10(high) - math.log10(low))), small_signal
    return None, small_signal


def read_results(path):
    """Rows of a results file, with numbers for every run that passed."""
    path = Path(path)
    if not path.is_file():
        raise CompressionError(f"{path} is missing")
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
                raise CompressionError(f"{path} lacks the columns {', '.join(COLUMNS)}")
            rows = list(reader)
    except (UnicodeDecodeError, csv.Error) as error:
        raise CompressionError(f"{path} can't be read: {error}") from error
    if not rows:
        raise CompressionError(f"{path} holds no runs")
    for row in rows:
        try:
            row["amplitude_v"] = float(row["amplitude_v"])
            row["cpu_min"] = float(row["cpu_min"]) if row["cpu_min"] else None
            if row["status"] == "ok":
                for name in ("gain_db", "output_v", "offset_mv", "cm_drift_mv"):
                    row[name] = float(row[name])
            elif row["status"] != "failed" or not row["reason"]:
                raise ValueError(f"status {row['status']!r} without a reason")
        except (TypeError, ValueError) as error:
            raise CompressionError(f"{path}, run {row.get('bench')}: {error}") from error
    if len({row["commit"] for row in rows}) != 1 or not rows[0]["commit"]:
        raise CompressionError(f"{path} does not name one commit for all its runs")
    return sorted(rows, key=lambda row: row["amplitude_v"])


def commit_of_tree():
    """Short hash, with +changes for edits or for this script and its configuration uncommitted."""
    commit = git_commit()
    own = subprocess.run(["git", "status", "--porcelain", "--", *OWN_FILES], cwd=ROOT,
                         capture_output=True, text=True).stdout.strip()
    if own and not commit.endswith("+changes"):
        commit += "+changes"
    return commit


def sweep_of(config):
    """Bench names and amplitudes of the configuration, smallest amplitude first."""
    settings = tomllib.loads((ROOT / config).read_text())
    sweep = []
    for bench in settings.get("bench", []):
        match = AMPLITUDE.search(bench.get("post", ""))
        if match is None:
            raise CompressionError(f"bench {bench['name']} gives no --amplitude to its post")
        if bench.get("deck") != f"build/compression/decks/{bench['name']}.sp":
            raise CompressionError(f"bench {bench['name']} must read its deck from "
                                   f"build/compression/decks/{bench['name']}.sp")
        sweep.append((bench["name"], float(match.group(1))))
    if len(sweep) < 2:
        raise CompressionError(f"{config} sweeps fewer than two amplitudes")
    return sorted(sweep, key=lambda item: item[1])


def write_deck(name, amplitude):
    text = DECK.read_text()
    title, body = text.split("\n", 1)
    body, count = VIN.subn(rf"\g<1>{amplitude:g}", body)
    if count != 1:
        raise CompressionError(f"{DECK} sets vin {count} times, expected once")
    deck = OUT / "decks" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"{title}, {amplitude * 1e3:g} mV peak differential in\n{body}")


class Run:
    def __init__(self, name, amplitude, commit):
        self.name = name
        self.amplitude = amplitude
        self.commit = commit
        self.command = ["signoff", "sim", CONFIG, name, "--corner", CORNER, "--samples", "0"]
        self.log = OUT / "logs" / f"{name}.log"
        self.folder = (ROOT / "build" / "signoff" / f"{Path(CONFIG).stem}.sim.{name}"
                       / "spec" / name / CORNER)

    def start(self):
        self.log.parent.mkdir(parents=True, exist_ok=True)
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(self.command, cwd=ROOT, stdout=self.handle,
                                        stderr=subprocess.STDOUT, text=True)

    def finish(self, status, usage):
        self.handle.close()
        self.cpu = usage.ru_utime + usage.ru_stime
        self.returncode = os.waitstatus_to_exitcode(status)
        output = self.log.read_text(errors="replace")

        # keep the run's logs beside the summary
        copies = []
        for log in ("run.log", "post.log"):
            if (self.folder / log).is_file():
                copy = OUT / "logs" / f"{self.name}.{log}"
                shutil.copyfile(self.folder / log, copy)
                copies.append(copy)
        values = figures_of(output, copies)

        # name the core's netlist from the heading that signoff gives it
        cells = self.folder / "cells.spice"
        found = CORE_SOURCE.search(cells.read_text()) if cells.is_file() else None
        if found is None:
            self.core = "unknown"
        else:
            self.core = "extracted" if found.group(1) else "schematic"

        self.row = {"bench": self.name, "amplitude_v": f"{self.amplitude:g}",
                    "cpu_min": f"{self.cpu / 60:.2f}", "core": self.core, "commit": self.commit}
        reason = self.failure(output, copies, values)
        if reason:
            self.row.update(status="failed", reason=reason)
            return
        gain_db = values["gain_db"][0]
        self.row.update(status="ok", reason="", gain_db=f"{gain_db:.3f}",
                        output_v=f"{self.amplitude * 10 ** (gain_db / 20):.5g}",
                        offset_mv=f"{values['offset_mv'][0]:.3f}",
                        cm_drift_mv=f"{values['cm_drift_mv'][0]:.3f}")

    def failure(self, output, copies, values):
        """The reason that the run gives no figure, or an empty string."""
        post = [path for path in copies if path.name.endswith("post.log")]
        for path in post:
            for line in path.read_text(errors="replace").splitlines():
                if line.startswith("conversion post: "):
                    return line.removeprefix("conversion post: ")
        if self.returncode != 0:
            lines = [line for line in output.splitlines() if line.strip()] or ["no output"]
            return f"signoff exit {self.returncode}: {lines[0][:160]}"
        if self.core != "extracted":
            return f"core netlist is {self.core}, not the extracted one"
        missing = [name for name in ("gain_db", "offset_mv", "cm_drift_mv")
                   if len(values.get(name, [])) != 1 or not math.isfinite(values[name][0])]
        if missing:
            return f"no single figure for {', '.join(missing)}"
        return ""


def run(runs):
    waiting = list(runs)
    running = {}
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            job = waiting.pop(0)
            job.start()
            running[job.process.pid] = job
            print(f"compression: started {job.name} ({job.amplitude * 1e3:g} mV)", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        job = running.pop(pid, None)
        if job is None:
            continue
        job.finish(status, usage)
        if job.row["status"] == "ok":
            state = f"gain {float(job.row['gain_db']):.2f} dB"
        else:
            state = f"failed: {job.row['reason']}"
        print(f"compression: finished {job.name}, {state}, {job.cpu / 60:.2f} CPU-min", flush=True)


def write_results(runs):
    with open(RESULTS, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for job in runs:
            writer.writerow({name: job.row.get(name, "") for name in COLUMNS})


def dbm(amplitude):
    """Available power of the 50 ohm source whose open-circuit peak is amplitude."""
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def analyse(rows):
    """Small-signal gain and compression point of the runs that passed."""
    passed = [row for row in rows if row["status"] == "ok"]
    if not passed or passed[0] is not rows[0]:
        raise CompressionError(f"the smallest input ({rows[0]['amplitude_v'] * 1e3:g} mV) "
                               "gave no gain, so there is no small-signal reference")
    if len(passed) < 2:
        raise CompressionError("fewer than two runs passed")
    return compression_point([row["amplitude_v"] for row in passed],
                             [row["gain_db"] for row in passed])


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=95)


def write_doc(rows, point, small_signal, commit, config):
    passed = [row for row in rows if row["status"] == "ok"]
    total = sum(row["cpu_min"] or 0 for row in rows)
    reference = ""
    if rows[0]["amplitude_v"] == 1e-3:
        reference = (" The 1 mV deck is the conversion bench of signoff/holsa.toml, so its "
                     "gain is the figure that the sign-off rows see at tt.")
    lines = [
        f"<!-- Generated by make compression (scripts/run_compression.py) at commit {commit}; "
        "do not edit. -->",
        "",
        "# Conversion gain against input amplitude",
        "",
        paragraph(
            "The conversion gain of HOLSA is specified at 1 mV of differential input. This page "
            "gives the gain of the macro against the differential peak input at the typical "
            "corner (tt, 1.80 V, 27 C) and the input 1 dB compression point that it gives. "
            "Every figure comes from a transistor run of the whole "
            "macro with the switched-capacitor core extracted from "
            "build/layout/holsa_sc_core.gds and every other block simulated as its schematic. "
            f"The page and doc/plots/gain_vs_amplitude.png are generated by `make compression` "
            f"(scripts/run_compression.py), here at commit {commit}."),
        "",
        "## Running the sweep",
        "",
        "Build the netlists, the layout and the Python environment first (`make all venv`), "
        "then run:",
        "",
        "    make compression",
        "",
        paragraph(
            f"Each amplitude is a bench of its own in {config}, so that runs do not share a "
            "folder. Its deck is benches/conversion.sp with `vin` changed, which the script "
            "writes to build/compression/decks/ before it starts. The script calls `signoff "
            f"sim {config} BENCH --corner tt --samples 0` for every amplitude, {PARALLEL} at a "
            "time, and prints a line as each run starts and finishes. It writes "
            "build/compression/results.csv, this page and the plot, and copies the logs of every "
            "run to build/compression/logs/." + reference),
        "",
        paragraph(
            "You can rewrite the page and the plot from an existing results.csv, without "
            "simulating, with `build/venv/bin/python scripts/run_compression.py --report`."),
        "",
        "## Conventions",
        "",
        paragraph(
            "The input amplitude is the open-circuit peak of the differential 50 ohm source "
            "(25 ohm in each leg). The input is unterminated, so this is also the voltage "
            "between rfp and rfn. The input power is the available power of that source, "
            "Vpk^2 / (8 x 50 ohm), which is the setting of a 50 ohm generator, so 1 mV peak is "
            "-56.0 dBm. The output is the 3.125 MHz tone of outp - outn in peak differential "
            "volts, and the gain is the conversion post's gain_db. The compression point is "
            f"the input at which the gain is {DROP_DB:g} dB below that of the smallest input, "
            "interpolated linearly in dB against log amplitude between the two swept points "
            "around the first crossing. It is never extrapolated beyond the sweep."),
        "",
        "## Results",
        "",
        "| Input (mV peak) | Input (dBV peak) | Input (dBm) | IF output (mV peak) | Gain (dB) "
        "| CM drift (mV) | CPU-min | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        amplitude = row["amplitude_v"]
        cells = [f"{amplitude * 1e3:g}", f"{20 * math.log10(amplitude):.1f}",
                 f"{dbm(amplitude):.1f}"]
        if row["status"] == "ok":
            cells += [f"{row['output_v'] * 1e3:.1f}", f"{row['gain_db']:.2f}",
                      f"{row['cm_drift_mv']:.2f}", "passed"]
        else:
            cells += ["", "", "", "failed: " + row["reason"].replace("|", "/")]
        cells.insert(6, "" if row["cpu_min"] is None else f"{row['cpu_min']:.2f}")
        lines.append("| " + " | ".join(cells) + " |")

    # state the point, or that the sweep does not reach it
    text = (f"The small-signal gain, at {rows[0]['amplitude_v'] * 1e3:g} mV, is "
            f"{small_signal:.2f} dB. ")
    if point is None:
        largest = passed[-1]["amplitude_v"]
        text += (f"The gain stays within {DROP_DB:g} dB of it up to the largest input that "
                 f"passed ({largest * 1e3:g} mV), so the sweep does not reach the 1 dB "
                 "compression point.")
    else:
        output = point * 10 ** ((small_signal - DROP_DB) / 20)
        text += (f"The input 1 dB compression point is {point * 1e3:.1f} mV peak differential "
                 f"({20 * math.log10(point):.1f} dBV peak, {dbm(point):.1f} dBm), where the IF "
                 f"output is {output * 1e3:.0f} mV peak differential.")
        if any(row["status"] != "ok" and row["amplitude_v"] < point for row in rows):
            text += (" Note that a run below this point failed, so an earlier crossing can't "
                     "be ruled out there.")
    lines += ["", paragraph(text), ""]
    failed = len(rows) - len(passed)
    if failed:
        lines += [paragraph(
            f"{failed} of the {len(rows)} runs failed and give no gain. A run fails when "
            "signoff or the conversion post does, and the table gives the reason. The post "
            "fails a run whose output common mode moves by more than 1 mV between the first "
            "and last 16 samples, because the circuit has then not settled. Failed runs are "
            "left out of the interpolation."), ""]
    lines += [f"The sweep took {total:.1f} CPU-min.", "",
              "![Conversion gain against input amplitude](plots/gain_vs_amplitude.png)", ""]
    DOC.write_text("\n".join(lines))


def plot(rows, point, small_signal, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    passed = [row for row in rows if row["status"] == "ok"]
    failed = [row for row in rows if row["status"] != "ok"]
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx([row["amplitude_v"] * 1e3 for row in passed],
                  [row["gain_db"] for row in passed], "o-", color="C0", label="tt, extracted core")
    axes.axhline(small_signal, color="0.5", linestyle="--", linewidth=1, label="small signal")
    axes.axhline(small_signal - DROP_DB, color="0.5", linestyle=":", linewidth=1,
                 label=f"small signal - {DROP_DB:g} dB")
    if point is not None:
        axes.plot([point * 1e3], [small_signal - DROP_DB], "s", color="C3",
                  label=f"1 dB point, {point * 1e3:.1f} mV")
    for index, row in enumerate(failed):
        axes.axvline(row["amplitude_v"] * 1e3, color="C1", linewidth=1,
                     label="failed run" if index == 0 else None)
    axes.set_xlabel("input amplitude (mV, peak differential)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"make compression, commit {commit}, tt, extracted core", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)


def report():
    rows = read_results(RESULTS)
    commit = rows[0]["commit"]
    point, small_signal = analyse(rows)
    write_doc(rows, point, small_signal, commit, CONFIG)
    plot(rows, point, small_signal, commit)
    return rows, point


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", action="store_true",
                        help="rewrite the page and the plot from build/compression/results.csv")
    args = parser.parse_args()

    try:
        if not args.report:
            if shutil.which("signoff") is None:
                raise CompressionError("signoff is not on PATH")
            commit = commit_of_tree()
            sweep = sweep_of(CONFIG)
            shutil.rmtree(OUT / "logs", ignore_errors=True)

            # write one deck per amplitude
            for name, amplitude in sweep:
                write_deck(name, amplitude)

            # run the sweep, then summarise from the results file
            runs = [Run(name, amplitude, commit) for name, amplitude in sweep]
            print(f"compression: {len(runs)} amplitudes at commit {commit}, "
                  f"{PARALLEL} at a time", flush=True)
            run(runs)
            write_results(runs)
        rows, point = report()
    except CompressionError as error:
        print(f"compression: {error}", file=sys.stderr, flush=True)
        return 1


    # report the point and any failed run
    total = sum(row["cpu_min"] or 0 for row in rows)
    where = "not reached" if point is None else f"{point * 1e3:.1f} mV peak differential"
    print(f"compression: 1 dB point {where}; wrote {DOC.relative_to(ROOT)} and "
          f"{PLOT.relative_to(ROOT)}, {total:.1f} CPU-min in all", flush=True)
    failed = [row["bench"] for row in rows if row["status"] != "ok"]
    if failed:
        print(f"compression: runs that failed: {', '.join(failed)}", flush=True)
    return 1 if point is None or failed else 0


if __name__ == "__main__":
    sys.exit(main())
