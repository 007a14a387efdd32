#!/usr/bin/env python3
"""Model records"""

import argparse
import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from holsa_meas import MeasurementError, model, noise  # noqa: E402
from run_crossings import figures_of, git_commit  # noqa: E402

CONFIG = "signoff/holsa.toml"
TRANSFER_CONFIG = "benches/transfer.toml"
OUT = ROOT / "build" / "records"
DOC = ROOT / "doc" / "records.md"
PLOTS = ROOT / "doc" / "plots"
FLO = 400e6
FS = 100e6
RECORD = 128
START = 300e-9
AMPLITUDE = 1e-3
# transistor points: IF as a multiple of 3.125 MHz; 31 folds onto the 3.125 MHz bin
TRANSISTOR_POINTS = (1, 4, 8, 15, 31)
FRF = re.compile(r"^(\.param\b.*\bfrf=)(\S+)", re.MULTILINE)


def simulate(command, name):
    """Run one signoff sim and keep its output."""
    log = OUT / "logs" / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"records: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} failed, see {log}")
    return result.stdout


def corner_parameters():
    """The model bench at tt: its parameter file and its figures."""
    output = simulate(["signoff", "sim", CONFIG, "model", "--corner", "tt", "--samples", "0"], "model_tt")
    folder = ROOT / "build/signoff/holsa.sim.model/spec/model/tt"
    source = folder / "model_parameters.txt"
    if not source.is_file():
        raise MeasurementError(f"{source} not found")
    target = OUT / "parameters_tt.txt"
    shutil.copyfile(source, target)
    values = figures_of(output, [folder / "command.log"])
    parameters = model.read_parameters(target)
    for name, key in (("switch_open_ps", "break_ns"), ("switch_close_ps", "make_ns"),
                      ("lo_dead_time_ps", "gap_ns")):
        if name not in values:
            raise MeasurementError(f"the model bench printed no {name}")
        parameters[key] = values[name][0] * 1e-3
    return parameters, values


def noise_figures():
    """The noise bench at tt, for the parts of the noise factor that do not depend on CR."""
    output = simulate(["signoff", "sim", CONFIG, "noise", "--corner", "tt", "--samples", "0"], "noise_tt")
    folder = ROOT / "build/signoff/holsa.sim.noise/spec/noise/tt"
    values = figures_of(output, [folder / "command.log"])
    needed = ("amplifier_part", "follower_part", "gm_ms", "c0_ff", "g_us", "nf_db")
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError(f"the noise bench printed no {', '.join(missing)}")
    return {name: values[name][0] for name in needed}


def model_gain(parameters, folder, intermediate, count, start=START):
    """Model gain in dB at one IF, measured on the bin where the output tone falls.

    parameters holds the model's parameters, with the switch resistances that the bench took,
    and the switch timing (break_ns, make_ns, gap_ns).
    """
    bin_index = round(intermediate * count / FS) % count
    bin_index = min(bin_index, count - bin_index)
    if bin_index == 0 or bin_index == count // 2:
        raise MeasurementError(f"{intermediate / 1e6:g} MHz folds onto DC or Nyquist")
    stop = (start + count / FS) * 1e9 + 20
    names = [*model.PARAMETERS, *(name for name in model.OPTIONAL if name in parameters)]
    values = {name: parameters[name] for name in names}
    time, outp, outn = model.run(values, folder, frequency=FLO + intermediate, amplitude=AMPLITUDE,
                                 stop_ns=stop, break_ns=parameters["break_ns"],
                                 make_ns=parameters["make_ns"], gap_ns=parameters["gap_ns"])
    return model.gain_db(time, outp, outn, start, AMPLITUDE, count, bin_index)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def transistor_points(commit):
    """Conversion gain of the whole macro at a few IFs, at tt with the extracted core."""
    deck = (ROOT / "benches/conversion.sp").read_text()
    points = []
    for multiple in TRANSISTOR_POINTS:
        intermediate = multiple * FS / 32
        name = f"conversion_if{multiple}"
        text, count = FRF.subn(rf"\g<1>{FLO + intermediate:.6g}", deck)
        if count != 1:
            raise MeasurementError("benches/conversion.sp sets frf other than once")
        path = OUT / "decks" / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    with ThreadPoolExecutor(max_workers=2) as pool:
        outputs = list(pool.map(
            lambda multiple: simulate(["signoff", "sim", TRANSFER_CONFIG, f"conversion_if{multiple}",
                                       "--corner", "tt", "--samples", "0"], f"conversion_if{multiple}"),
            TRANSISTOR_POINTS))
    for multiple, output in zip(TRANSISTOR_POINTS, outputs):
        values = figures_of(output, [])
        if "gain_db" not in values:
            raise MeasurementError(f"conversion_if{multiple} printed no gain_db")
        points.append((multiple * FS / 32, values["gain_db"][0]))
    write_csv(OUT / "transfer_transistors.csv", ["if_hz", "gain_db", "commit"],
              [(f"{f:.6g}", f"{g:.3f}", commit) for f, g in points])
    return points


def transfer(parameters, commit, jobs):
    """Model gain from 0 to 310 MHz IF, folded into the output band."""
    step = FS / RECORD
    indices = [index for index in range(1, 397)
               if index % (RECORD // 2) != 0
               and (index <= 64 or index % 4 in (0, 1) or index % 64 in (1, 63))]
    print(f"records: transfer function, {len(indices)} model runs", flush=True)

    def one(index):
        return model_gain(parameters, OUT / "transfer" / f"if{index}", index * step, RECORD)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        gains = list(pool.map(one, indices))
    rows = [(index * step, gain) for index, gain in zip(indices, gains)]
    write_csv(OUT / "transfer_model.csv", ["if_hz", "gain_db", "commit"],
              [(f"{f:.6g}", f"{g:.3f}", commit) for f, g in rows])
    return rows


def cr_sweep(parameters, noise_parts, commit, jobs):
    """Model gain and the noise estimate against CR, with CH and CB scaled alike."""
    scales = [0.1, 0.15, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 3.0, 4.0, 6.0]
    capacitors = [name for name in model.PARAMETERS if name.startswith(("ch_", "cr_", "cb_"))]
    intermediate = FS / 32
    print(f"records: gain against CR, {len(scales)} model runs", flush=True)

    def one(scale):
        scaled = {**parameters, **{name: parameters[name] * scale for name in capacitors}}
        return model_gain(scaled, OUT / "cr" / f"scale{scale:g}", intermediate, 32)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        gains = list(pool.map(one, scales))

    # Noise estimate as the noise bench takes it, with its CR-free parts kept
    ch = np.mean([parameters["ch_p"], parameters["ch_n"]])
    cr = np.mean([parameters[name] for name in ("cr_a_p", "cr_b_p", "cr_a_n", "cr_b_n")])
    cb = np.mean([parameters["cb_p"], parameters["cb_n"]])
    gm, c0, g = (noise_parts["gm_ms"] * 1e-3, noise_parts["c0_ff"] * 1e-15,
                 noise_parts["g_us"] * 1e-6)
    reference = noise.conversion_gain(1e6, gm, c0, g, ch, cr, cb, FLO, FS)
    rows = []
    for scale, gain in zip(scales, gains):
        gain_cb = noise.conversion_gain(1e6, gm, c0, g, ch * scale, cr * scale, cb * scale, FLO, FS)
        switches = noise.switch_noise(1e6, 300.15, FS, [(ch * scale, cr * scale, cb * scale)] * 2)
        switch_part = switches / noise.two_sideband_source(gain_cb)
        follower_part = noise_parts["follower_part"] * (reference / gain_cb) ** 2
        nf = 10 * math.log10(1 + noise_parts["amplifier_part"] + switch_part + follower_part)
        ideal = 20 * math.log10(model.ideal_gain(intermediate, parameters["gm"], ch * scale, cr * scale,
                                                 cb * scale, parameters["follower_gain"]))
        rows.append((cr * scale, gain, ideal, switch_part, nf))
    write_csv(OUT / "cr_sweep.csv", ["cr_f", "model_gain_db", "ideal_gain_db", "switch_part", "nf_db", "commit"],
              [(f"{r[0]:.4g}", f"{r[1]:.3f}", f"{r[2]:.3f}", f"{r[3]:.4f}", f"{r[4]:.3f}", commit) for r in rows])
    return rows, cr


def plot_transfer(rows, points, parameters, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.array([row[0] for row in rows])
    gain = np.array([row[1] for row in rows])
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    band = frequency <= 50e6
    axes[0].plot(frequency[band] / 1e6, gain[band], ".-", label="model")
    axes[0].plot([f / 1e6 for f, _ in points], [g for _, g in points], "s", label="transistors")
    axes[0].set_xlabel("IF (MHz)")
    axes[0].set_ylabel("conversion gain (dB)")
    axes[0].set_title("output band")
    axes[1].plot(frequency / 1e6, gain, ".-", markersize=3, label="model")
    for notch in (100, 200, 300):
        axes[1].axvline(notch, color="grey", linewidth=0.5)
    axes[1].set_xlabel("RF offset from the LO (MHz)")
    axes[1].set_title("folded into the output band")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"HOLSA transfer function at tt ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "transfer_function.png", dpi=80)


def plot_cr(rows, cr_design, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cr = np.array([row[0] for row in rows]) * 1e12
    figure, left = plt.subplots(figsize=(6, 3.4))
    left.semilogx(cr, [row[1] for row in rows], "o-", label="model gain")
    left.semilogx(cr, [row[2] for row in rows], "--", label="G = C0 = 0")
    left.axvline(cr_design * 1e12, color="grey", linewidth=0.5)
    left.set_xlabel("CR (pF), CH and CB scaled with it")
    left.set_ylabel("gain at 3.125 MHz IF (dB)")
    right = left.twinx()
    right.semilogx(cr, [row[4] for row in rows], "r^-", label="NF estimate")
    right.set_ylabel("DSB NF estimate (dB)", color="r")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=8, loc="lower left")
    right.legend(fontsize=8, loc="upper right")
    figure.suptitle(f"Gain and noise against CR at tt ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "gain_vs_cr.png", dpi=80)


def write_doc(commit, figures, transfer_rows, points, cr_rows, cr_design, nf_bench):
    passband = {round(f / 1e6, 3): g for f, g in transfer_rows}
    lines = [
        "# Model records",
        "",
        f"Generated by `make records` (scripts/model_records.py) on commit {commit}. The model is "
        "the real-number SystemVerilog model in Icarus, with its parameters from the model bench "
        "of signoff/holsa.toml at tt (amplifier, followers and the extracted core). Transistor "
        "points come from the conversion bench's deck at tt, with the extracted core and the "
        "other blocks from their schematics, run through benches/transfer.toml.",
        "",
        "## Parameters at tt",
        "",
        "| Parameter | Value |",
        "|---|---|",
    ]
    for name in ("gm_ms", "g_us", "c0_ff", "follower_gain", "follower_cin_ff", "ta_offset_mv",
                 "switch_open_ps", "switch_close_ps", "gain_db", "transistor_gain_db", "gain_error_db"):
        if name in figures:
            lines.append(f"| {name} | {figures[name][0]:g} |")
    lines += [
        "",
        "## Transfer function",
        "",
        "The model is driven at fLO plus the IF, with the switch delays of the tt transistor run, "
        "and its output tone is read on 128 samples at 100 MS/s. Between 0 and 50 MHz the gain "
        "falls with the IIR poles of CH and CB. Above 50 MHz the tone folds back into the output "
        "band. With G and C0 at zero the FIR of four LO periods puts notches at multiples of "
        "100 MHz, and a unit test holds the ideal model's rejection at 99.2 MHz above 30 dB. The charge that C0 carries "
        "across at every LO edge fills them, so near 100, 200 and 300 MHz the folded gain rises "
        "again. The transistor point at 96.875 MHz, which folds onto 3.125 MHz, shows the same.",
        "",
        "| IF (MHz) | Model (dB) | Transistors (dB) |",
        "|---|---|---|",
    ]
    for frequency, gain in points:
        model_value = passband.get(round(frequency / 1e6, 3))
        shown = f"{model_value:.2f}" if model_value is not None else "not swept"
        lines.append(f"| {frequency / 1e6:g} | {shown} | {gain:.2f} |")
    notch = [(f, g) for f, g in transfer_rows if abs(f - 100e6) < 2e6 or abs(f - 200e6) < 2e6]
    if notch:
        worst = max(notch, key=lambda row: -row[1])
        lines += ["", f"The deepest point swept near a notch reads {worst[1]:.1f} dB at "
                  f"{worst[0] / 1e6:g} MHz."]
    lines += [
        "",
        "![transfer function](plots/transfer_function.png)",
        "",
        "## Gain against CR",
        "",
        "CR, CH and CB are scaled together from their extracted values, so the filter keeps its "
        "shape. The ideal gain rises as 1/CR, but the amplifier's G and C0 saturate the real "
        "one, and with smaller capacitors the charge that C0 shares at each LO edge takes a "
        "larger part of X, so the gain falls again. A small CR also raises the switches' kT/C "
        "noise. A large CR loses gain as 1/CR once fs CR outweighs 4 fLO C0 + G. The noise "
        "figure is the noise bench's estimate with its amplifier and follower densities held at "
        "the tt values, not a periodic noise analysis.",
        "",
        "| CR (pF) | Model gain (dB) | Ideal gain (dB) | Switch part | NF estimate (dB) |",
        "|---|---|---|---|---|",
    ]
    for cr, gain, ideal, switch, nf in cr_rows:
        lines.append(f"| {cr * 1e12:.3f} | {gain:.2f} | {ideal:.2f} | {switch:.3f} | {nf:.2f} |")
    peak = max(cr_rows, key=lambda row: row[1])
    design = min(cr_rows, key=lambda row: abs(row[0] - cr_design))
    floor = min(row[4] for row in cr_rows)
    below = [row for row in cr_rows if row[1] < 24 and row[0] > peak[0]]
    lines += [
        "",
        f"The model's gain peaks at {peak[1]:.2f} dB with CR at {peak[0] * 1e12:.3f} pF. The drawn "
        f"CR is {cr_design * 1e12:.3f} pF (extracted), where the gain is {peak[1] - design[1]:.2f} dB "
        f"below that peak and the noise estimate {design[4] - floor:.2f} dB above the lowest swept. "
        + (f"Above the peak the gain falls below 24 dB at {below[0][0] * 1e12:.2f} pF. " if below else "")
        + f"The noise bench at tt gave {nf_bench:.2f} dB in the same run.",
        "",
        "![gain against CR](plots/gain_vs_cr.png)",
        "",
    ]
    DOC.write_text("\n".join(lines))


def read_csv(path, columns):
    """Rows of one of this script's CSV files, the named columns as numbers, and its commit."""
    if not path.is_file():
        raise MeasurementError(f"{path} not found; run make records")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    try:
        values = [tuple(float(row[name]) for name in columns) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path} is garbled: {error}") from None
    commits = {row.get("commit") for row in rows}
    if len(commits) != 1 or None in commits:
        raise MeasurementError(f"{path} does not name one commit")
    return values, commits.pop()


def report():
    """Rewrite the page and the plots from the files of the last run."""
    transfer_rows, commit = read_csv(OUT / "transfer_model.csv", ("if_hz", "gain_db"))
    points, point_commit = read_csv(OUT / "transfer_transistors.csv", ("if_hz", "gain_db"))
    cr_rows, cr_commit = read_csv(OUT / "cr_sweep.csv", ("cr_f", "model_gain_db", "ideal_gain_db",
                                                         "switch_part", "nf_db"))
    if len({commit, point_commit, cr_commit}) != 1:
        raise MeasurementError("the files of build/records come from different commits")
    logs = {}
    for name in ("model_tt", "noise_tt"):
        path = OUT / "logs" / f"{name}.log"
        if not path.is_file():
            raise MeasurementError(f"{path} not found; run make records")
        logs[name] = figures_of(path.read_text(errors="replace"), [])
    figures, noise_log = logs["model_tt"], logs["noise_tt"]
    if "nf_db" not in noise_log:
        raise MeasurementError("the noise bench's log holds no nf_db")
    parameters = model.read_parameters(OUT / "parameters_tt.txt")
    cr_design = float(np.mean([parameters[name] for name in ("cr_a_p", "cr_b_p", "cr_a_n", "cr_b_n")]))
    return commit, figures, transfer_rows, points, cr_rows, cr_design, noise_log["nf_db"][-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--report", action="store_true",
                        help="rewrite the page and plots from build/records without simulating")
    args = parser.parse_args(argv)
    if args.report:
        commit, figures, transfer_rows, points, cr_rows, cr_design, nf_bench = report()
        run = f"make records, {commit}"
        plot_transfer(transfer_rows, points, None, run)
        plot_cr(cr_rows, cr_design, run)
        write_doc(commit, figures, transfer_rows, points, cr_rows, cr_design, nf_bench)
        print(f"records: rewrote {DOC.relative_to(ROOT)} and two plots", flush=True)
        return 0
    OUT.mkdir(parents=True, exist_ok=True)
    commit = git_commit()
    run = f"make records, {commit}"

    print("records: model bench at tt", flush=True)
    parameters, figures = corner_parameters()
    print("records: noise bench at tt", flush=True)
    noise_parts = noise_figures()
    transfer_rows = transfer(parameters, commit, args.jobs)
    print("records: transistor points", flush=True)
    points = transistor_points(commit)
    cr_rows, cr_design = cr_sweep(parameters, noise_parts, commit, args.jobs)

    plot_transfer(transfer_rows, points, parameters, run)
    plot_cr(cr_rows, cr_design, run)
    write_doc(commit, figures, transfer_rows, points, cr_rows, cr_design, noise_parts["nf_db"])
    print(f"records: wrote {DOC.relative_to(ROOT)} and two plots", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
