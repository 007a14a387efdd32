#!/usr/bin/env python3
"""HOLSA-IQ model records"""

import argparse
import json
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

from holsa_meas import MeasurementError, model  # noqa: E402
from run_crossings import figures_of  # noqa: E402

CONFIG = ROOT / "signoff/holsa_iq.toml"
OUT = ROOT / "build" / "iq_records"
RECORDS_CONFIG = OUT / "holsa_iq_records.toml"
RESULTS = OUT / "results.json"
DOC = ROOT / "doc" / "iq_records.md"
PLOTS = ROOT / "doc" / "plots"
FLO = 400e6
FS = 100e6
IF = FS / 32
START = 300e-9
AMPLITUDE = 1e-3
DUTIES = [0.45 + 0.01 * step for step in range(11)]
SKEWS_PS = [-12, -9, -6, -3, 0, 3, 6, 9, 12]
IF_BINS = list(range(1, 16))
C0_SCALES = [0.0, 0.25, 0.5, 1.0, 1.5, 2.0, 3.0]
TRANSISTOR_DUTIES = (0.45, 0.55)
LO2X = re.compile(r"^(vlo slo 0 pulse\(0 \{vdd\} 0 100p 100p \{)0\.25/flo-100p(\} \{0\.5/flo\}\))", re.MULTILINE)

# The model bench as the scratch configuration ran it, added when signoff/holsa_iq.toml has none
MODEL_BENCH = """
[[bench]]
name = "model"
command = "python3 benches/model.py --iq"
cell = ["holsa_ta", "holsa_bias", "holsa_sc_core", "holsa_sf_buffer", "holsa_lo_quad",
        "sky130_fd_sc_hd__a211oi_1", "sky130_fd_sc_hd__and3_1", "sky130_fd_sc_hd__clkinv_2",
        "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1",
        "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1",
        "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__o21ai_0", "sky130_fd_sc_hd__xor2_1"]
"""

DUTY_BENCH = """
[[bench]]
name = "{name}"
deck = "{deck}"
post = "python3 -m holsa_meas.conversion --iq"
"""


def run_label():
    """The commit that the records run on, or the working tree on top of it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"the working tree on top of {commit}" if dirty else f"commit {commit}"


def simulate(command, name, reuse=False):
    """Run one signoff sim from the project's root and keep its output, or take the kept one."""
    log = OUT / "logs" / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    if reuse:
        if not log.is_file():
            raise MeasurementError(f"{log} not found; run make iq_records")
        print(f"iq_records: {name} taken from {log.relative_to(ROOT)}", flush=True)
        return log.read_text(errors="replace")
    print(f"iq_records: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{' '.join(command)} failed, see {log}")
    print(f"iq_records: {name} done", flush=True)
    return result.stdout


def duty_name(duty):
    return f"iq_duty{round(duty * 100)}"


def write_configuration():
    """The I/Q configuration with the model bench and the transistor decks at other lo2x duties."""
    text = CONFIG.read_text()
    if not re.search(r'^name\s*=\s*"model"\s*$', text, re.MULTILINE):
        text += MODEL_BENCH
    deck = (ROOT / "benches/iq/conversion.sp").read_text()
    for duty in TRANSISTOR_DUTIES:
        changed, count = LO2X.subn(rf"\g<1>{duty:g}*0.5/flo-100p\g<2>", deck)
        if count != 1:
            raise MeasurementError("benches/iq/conversion.sp sets lo2x other than once as expected")
        path = OUT / "decks" / f"{duty_name(duty)}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(changed.replace("HOLSA-IQ conversion gain", f"HOLSA-IQ at {duty * 100:g}% lo2x duty, conversion gain", 1))
        text += DUTY_BENCH.format(name=duty_name(duty), deck=path.relative_to(ROOT))
    RECORDS_CONFIG.write_text(text)


def model_bench(reuse=False):
    """The I/Q model bench at tt: its parameter file, its timing and its figures."""
    out = OUT / "model_tt"
    output = simulate(["signoff", "sim", str(RECORDS_CONFIG.relative_to(ROOT)), "model", "--corner", "tt",
                       "--samples", "0", "--out", str(out.relative_to(ROOT))], "model_tt", reuse)
    folder = out / "spec/model/tt"
    source = folder / "model_parameters.txt"
    if not source.is_file():
        raise MeasurementError(f"{source} not found")
    shutil.copyfile(source, OUT / "parameters_tt.txt")
    values = {name: value[0] for name, value in figures_of(output, [folder / "command.log"]).items()}
    needed = ("switch_open_ps", "switch_close_ps", "switch_open_q_ps", "switch_close_q_ps",
              "lo_dead_time_ps", "lo2x_duty_pct", "gain_db", "transistor_gain_db", "gain_error_db",
              "gain_q_db", "transistor_gain_q_db", "image_rejection_db", "transistor_image_rejection_db",
              "q_phase_deg", "transistor_q_phase_deg")
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError(f"the model bench printed no {', '.join(missing)}")
    return values


def transistor_point(duty, reuse=False):
    """Figures of the I/Q conversion deck at tt with lo2x at another duty."""
    name = duty_name(duty)
    output = simulate(["signoff", "sim", str(RECORDS_CONFIG.relative_to(ROOT)), name, "--corner", "tt",
                       "--samples", "0", "--out", str((OUT / name).relative_to(ROOT))], name, reuse)
    folder = OUT / name / "spec" / name / "tt"
    values = figures_of(output, [folder / "post.log"])
    needed = ("gain_i_db", "gain_q_db", "image_rejection_db", "q_phase_deg")
    missing = [key for key in needed if key not in values]
    if missing:
        raise MeasurementError(f"{name} printed no {', '.join(missing)}")
    return {key: values[key][0] for key in needed}


def timing_of(figures):
    """Model run settings from the bench's timing, in ns."""
    return {"break_ns": figures["switch_open_ps"] * 1e-3, "make_ns": figures["switch_close_ps"] * 1e-3,
            "break_q_ns": figures["switch_open_q_ps"] * 1e-3, "make_q_ns": figures["switch_close_q_ps"] * 1e-3,
            "gap_ns": figures["lo_dead_time_ps"] * 1e-3}


def model_point(parameters, settings, name, intermediate=IF, below=False, count=32):
    """Figures of one model run: both gains, image rejection, phase of Q and the two sideband gains."""
    bin_index = round(intermediate * count / FS)
    stop = (START + count / FS) * 1e9 + 20
    frequency = FLO - intermediate if below else FLO + intermediate
    time, outputs = model.run_iq(parameters, OUT / "runs" / name, frequency=frequency, amplitude=AMPLITUDE,
                                 stop_ns=stop, **settings)
    figures = model.iq_figures(time, outputs, START, AMPLITUDE, count, bin_index)
    wanted, image = model.sideband_gains(time, outputs, START, AMPLITUDE, count, bin_index)
    figures.update(wanted_db=wanted, image_db=image)
    return {key: float(value) for key, value in figures.items()}


def sweeps(parameters, bench, jobs):
    """Every model sweep with the tt parameters and the bench's timing."""
    timing = timing_of(bench)
    offset = bench["lo2x_duty_pct"] / 100 - 0.5
    runs = {}
    for duty in DUTIES:
        runs[f"duty_{duty:.2f}"] = (parameters, {**timing, "duty": duty + offset}, IF, False)
    without_c0 = {name: value for name, value in parameters.items() if name not in ("c_branch", "r_branch")}
    without_c0["c0"] = 0.0
    for duty in (0.50, 0.55):
        runs[f"duty_{duty:.2f}_without_c0"] = (without_c0, {**timing, "duty": duty + offset}, IF, False)
    for skew in SKEWS_PS:
        runs[f"skew_{skew}"] = (parameters, {**timing, "duty": 0.5 + offset, "skew_ns": skew * 1e-3}, IF, False)
    for index in IF_BINS:
        for below in (False, True):
            runs[f"if_{index}_{'lower' if below else 'upper'}"] = (
                parameters, {**timing, "duty": 0.5 + offset}, index * FS / 32, below)
    for scale in C0_SCALES:
        scaled = {**parameters, "c0": parameters["c0"] * scale}
        if scale == 0:
            scaled = {name: value for name, value in scaled.items() if name not in ("c_branch", "r_branch")}
        for below in (False, True):
            runs[f"c0_{scale:g}_{'lower' if below else 'upper'}"] = (
                scaled, {**timing, "duty": 0.5 + offset}, IF, below)
    print(f"iq_records: {len(runs)} model runs", flush=True)

    def one(item):
        name, (values, settings, intermediate, below) = item
        return name, model_point(values, settings, name, intermediate, below)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, runs.items()))


def estimate(parameters, intermediate, c0=None):
    """Conductance estimate of the I path's gain (dB) for a tone above and below the LO."""
    ch = (parameters["ch_p"] + parameters["ch_n"]) / 2
    cr = np.mean([parameters[name] for name in ("cr_a_p", "cr_b_p", "cr_a_n", "cr_b_n")])
    cb = (parameters["cb_p"] + parameters["cb_n"]) / 2
    upper, lower = model.iq_sideband_gains(intermediate, parameters["gm"], parameters["g"],
                                           parameters["c0"] if c0 is None else c0, ch, cr, cb,
                                           parameters["follower_gain"])
    return 20 * math.log10(upper), 20 * math.log10(lower)


def plot_image_rejection(results, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = results["points"]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.3))
    duties = [duty * 100 for duty in DUTIES]
    axes[0].plot(duties, [points[f"duty_{duty:.2f}"]["image_rejection_db"] for duty in DUTIES], "o-", label="model")
    transistors = results.get("transistors", {})
    if transistors:
        shown = sorted(transistors.items(), key=lambda item: float(item[0]))
        axes[0].plot([float(duty) * 100 for duty, _ in shown], [value["image_rejection_db"] for _, value in shown],
                     "s", label="transistors")
    axes[0].plot([50], [results["bench"]["transistor_image_rejection_db"]], "s", color="C1")
    axes[0].set_xlabel("lo2x duty (%)")
    axes[0].set_ylabel("image rejection (dB)")
    errors = [skew * 360e-12 * FLO for skew in SKEWS_PS]
    axes[1].plot(errors, [points[f"skew_{skew}"]["image_rejection_db"] for skew in SKEWS_PS], "o-", label="model")
    axes[1].set_xlabel("delay of the Q phases (degrees of the LO)")
    for axis in axes:
        axis.axhline(30, color="grey", linewidth=0.5)
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=8)
    figure.suptitle(f"HOLSA-IQ image rejection at 3.125 MHz IF, tt ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "iq_image_rejection.png", dpi=80)


def plot_sidebands(results, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = results["points"]
    parameters = results["parameters"]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.3))
    frequencies = [index * FS / 32 for index in IF_BINS]
    for side, style in (("upper", "o-"), ("lower", "^-")):
        axes[0].plot([f / 1e6 for f in frequencies], [points[f"if_{index}_{side}"]["gain_i_db"] for index in IF_BINS],
                     style, label=f"{side} sideband, model")
    axes[0].plot([f / 1e6 for f in frequencies], [estimate(parameters, f)[0] for f in frequencies], "--",
                 color="C0", linewidth=0.8, label="upper, estimate")
    axes[0].plot([f / 1e6 for f in frequencies], [estimate(parameters, f)[1] for f in frequencies], "--",
                 color="C1", linewidth=0.8, label="lower, estimate")
    axes[0].set_xlabel("IF (MHz)")
    axes[0].set_ylabel("gain of the I path (dB)")
    c0 = [parameters["c0"] * scale * 1e15 for scale in C0_SCALES]
    for side, style in (("upper", "o-"), ("lower", "^-")):
        axes[1].plot(c0, [points[f"c0_{scale:g}_{side}"]["gain_i_db"] for scale in C0_SCALES], style,
                     label=f"{side} sideband, model")
    axes[1].axvline(parameters["c0"] * 1e15, color="grey", linewidth=0.5)
    axes[1].set_xlabel("C0 (fF), 3.125 MHz IF")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"HOLSA-IQ sideband gains at tt ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(PLOTS / "iq_sidebands.png", dpi=80)


def write_doc(results):
    points = results["points"]
    bench = results["bench"]
    parameters = results["parameters"]
    model_run = (f"the model, on {results['run']}, with the tt parameters and timing of the I/Q model "
                 f"bench's run at tt (`make iq_records`, on {results['bench_run']})")
    offset = bench["lo2x_duty_pct"] - 50
    transistors = results.get("transistors", {})
    phases = [points[f"duty_{duty:.2f}"]["q_phase_deg"] for duty in DUTIES]
    turn = -np.polyfit([duty * 100 for duty in DUTIES], phases, 1)[0]
    turned_without_c0 = points["duty_0.50_without_c0"]["q_phase_deg"] - points["duty_0.55_without_c0"]["q_phase_deg"]
    centre = points["skew_0"]["q_phase_deg"]
    best = max(SKEWS_PS, key=lambda skew: points[f"skew_{skew}"]["image_rejection_db"])
    lines = [
        "# HOLSA-IQ model records",
        "",
        "This file is generated by `make iq_records` (scripts/iq_records.py), which runs the I/Q model "
        "bench at tt for its parameters and timing, sweeps the real-number model of the pair in "
        "Icarus, and runs the I/Q conversion deck at tt with lo2x at two other duties. The model "
        "takes the bench's gm, G, C0 with its branch, switch resistances, capacitances, dead time, "
        "each core's bank timing and its lo2x duty. The input is 1 mV at 3.125 MHz above the LO "
        "unless a table says otherwise. The model's figures are read from 32 samples from 300 ns, "
        "and the transistors' as the I/Q conversion post reads them.",
        "",
        "## The bench run",
        "",
        f"Made by the I/Q model bench at tt, on {results['bench_run']}.",
        "",
        "| Figure | Model | Transistors |",
        "|---|---|---|",
        f"| Gain of the I path (dB) | {bench['gain_db']:.2f} | {bench['transistor_gain_db']:.2f} |",
        f"| Gain of the Q path (dB) | {bench['gain_q_db']:.2f} | {bench['transistor_gain_q_db']:.2f} |",
        f"| Image rejection (dB) | {bench['image_rejection_db']:.2f} | {bench['transistor_image_rejection_db']:.2f} |",
        f"| Phase of Q against I (deg) | {bench['q_phase_deg']:.2f} | {bench['transistor_q_phase_deg']:.2f} |",
        "",
        f"The bench read a dead time of {bench['lo_dead_time_ps']:.1f} ps, the I core's bank switches "
        f"opening {bench['switch_open_ps']:.0f} ps and closing {bench['switch_close_ps']:.0f} ps after lo_0 "
        f"rises, the Q core's {bench['switch_open_q_ps']:.0f} and {bench['switch_close_q_ps']:.0f} ps after "
        f"lo_270 rises, and I windows wider than the Q windows by as much as a lo2x duty of "
        f"{bench['lo2x_duty_pct']:.2f}% gives. The model's lo2x duty below is the input's plus "
        f"{offset:.2f} points, the divider's own share.",
        "",
        "## Image rejection against lo2x duty",
        "",
        f"Made by {model_run}; transistor points by the I/Q conversion deck at tt with the lo2x pulse "
        f"changed, on {results['bench_run']}. A duty error of lo2x moves the Q edges against the I edges, "
        "which widens one core's windows and narrows the other's with their centres still a quarter "
        "period apart. In the ideal pair that only unbalances the gains (tests/test_model_iq.py). With "
        f"the tt parameters Q also turns against I, by {turn:.2f} degrees a point of duty, mostly because "
        "C0 carries charge between the cores at the edges that move. With C0 and its branch at zero, "
        f"55% against 50% turns Q by {turned_without_c0:.2f} degrees.",
        "",
        "| lo2x duty (%) | Gain I (dB) | Gain Q (dB) | Image rejection (dB) | Q against I (deg) | Transistors: gain I, gain Q (dB), image rejection (dB), Q against I (deg) |",
        "|---|---|---|---|---|---|",
    ]
    for duty in DUTIES:
        point = points[f"duty_{duty:.2f}"]
        measured = transistors.get(f"{duty:.2f}")
        if measured is None and abs(duty - 0.5) < 1e-9:
            measured = {"gain_i_db": bench["transistor_gain_db"], "gain_q_db": bench["transistor_gain_q_db"],
                        "image_rejection_db": bench["transistor_image_rejection_db"],
                        "q_phase_deg": bench["transistor_q_phase_deg"]}
        shown = (f"{measured['gain_i_db']:.2f}, {measured['gain_q_db']:.2f}, {measured['image_rejection_db']:.2f}, "
                 f"{measured['q_phase_deg']:.2f}" if measured else "")
        lines.append(f"| {duty * 100:.0f} | {point['gain_i_db']:.2f} | {point['gain_q_db']:.2f} | "
                     f"{point['image_rejection_db']:.2f} | {point['q_phase_deg']:.2f} | {shown} |")
    lines += [
        "",
        "## Image rejection against a quadrature error of the phases",
        "",
        f"Made by {model_run}. Both edges of the Q core's phases are delayed (a negative delay delays the "
        f"I core's), which is a quadrature error of 360 degrees times the delay over the LO period. The "
        f"sweep stays within the dead time of {bench['lo_dead_time_ps']:.1f} ps, because a longer delay "
        "overlaps two phases, which the model joins with no switch resistance. With no delay Q stands "
        f"{90 - centre:.2f} degrees short of 90, of which {360 * IF * 0.25 / FLO:.2f} degrees is the Q core's "
        f"frame leading the I core's by a quarter LO period, so the image rejection is highest near "
        f"{best} ps.",
        "",
        "| Delay of the Q phases (ps) | Quadrature error added (deg) | Image rejection (dB) | Q against I (deg) | Gain I (dB) | Gain Q (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for skew in SKEWS_PS:
        point = points[f"skew_{skew}"]
        lines.append(f"| {skew} | {skew * 360e-12 * FLO:.2f} | {point['image_rejection_db']:.2f} | "
                     f"{point['q_phase_deg']:.2f} | {point['gain_i_db']:.2f} | {point['gain_q_db']:.2f} |")
    lines += [
        "",
        "![image rejection](plots/iq_image_rejection.png)",
        "",
        "## Sideband gains against IF",
        "",
        f"Made by {model_run}. A tone above the LO (upper sideband) and one below it (lower) at the same "
        "IF, read on the I path. The estimate is the conductance estimate of doc/model.md, with the "
        "followers' gain and the dump into CB. C0 moves the pair's baseband response up by "
        f"{2 * FLO * parameters['c0'] / (2 * math.pi * (parameters['ch_p'] + parameters['cr_a_p'])) / 1e6:.1f} MHz "
        "here, so the lower sideband sees the higher gain.",
        "",
        "| IF (MHz) | Upper, model (dB) | Lower, model (dB) | Upper, estimate (dB) | Lower, estimate (dB) |",
        "|---|---|---|---|---|",
    ]
    for index in IF_BINS:
        frequency = index * FS / 32
        upper, lower = estimate(parameters, frequency)
        lines.append(f"| {frequency / 1e6:g} | {points[f'if_{index}_upper']['gain_i_db']:.2f} | "
                     f"{points[f'if_{index}_lower']['gain_i_db']:.2f} | {upper:.2f} | {lower:.2f} |")
    lines += [
        "",
        "## Sideband gains against C0",
        "",
        f"Made by {model_run}, with C0 scaled and every other parameter kept. The bench's C0 is "
        f"{parameters['c0'] * 1e15:.1f} fF.",
        "",
        "| C0 (fF) | Upper, model (dB) | Lower, model (dB) | Lower over upper, model (dB) | Lower over upper, estimate (dB) |",
        "|---|---|---|---|---|",
    ]
    for scale in C0_SCALES:
        upper = points[f"c0_{scale:g}_upper"]["gain_i_db"]
        lower = points[f"c0_{scale:g}_lower"]["gain_i_db"]
        low, high = estimate(parameters, IF, parameters["c0"] * scale)
        lines.append(f"| {parameters['c0'] * scale * 1e15:.1f} | {upper:.2f} | {lower:.2f} | {lower - upper:.2f} | "
                     f"{high - low:.2f} |")
    lines += ["", "![sideband gains](plots/iq_sidebands.png)", ""]
    DOC.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--report", action="store_true",
                        help="rewrite the page and plots from build/iq_records without simulating")
    parser.add_argument("--no-transistors", action="store_true", help="skip the transistor points")
    parser.add_argument("--reuse", action="store_true",
                        help="take the bench and transistor runs kept in build/iq_records and rerun the model sweeps")
    args = parser.parse_args(argv)
    if args.report:
        if not RESULTS.is_file():
            raise MeasurementError(f"{RESULTS} not found; run make iq_records")
        results = json.loads(RESULTS.read_text())
    else:
        OUT.mkdir(parents=True, exist_ok=True)
        results = {"run": run_label()}
        label = OUT / "bench_run.txt"
        if args.reuse:
            if not label.is_file():
                raise MeasurementError(f"{label} not found; run make iq_records")
            results["bench_run"] = label.read_text().strip()
        else:
            write_configuration()
            results["bench_run"] = results["run"]
            label.write_text(results["run"] + "\n")

        # Bench and transistor points together, at most three ngspice runs
        print("iq_records: model bench and transistor points at tt", flush=True)
        duties = () if args.no_transistors else TRANSISTOR_DUTIES
        with ThreadPoolExecutor(max_workers=3) as pool:
            bench = pool.submit(model_bench, args.reuse)
            points = {f"{duty:.2f}": pool.submit(transistor_point, duty, args.reuse) for duty in duties}
            results["bench"] = bench.result()
            results["transistors"] = {key: future.result() for key, future in points.items()}
        results["parameters"] = model.read_parameters(OUT / "parameters_tt.txt")
        results["points"] = sweeps(results["parameters"], results["bench"], args.jobs)
        RESULTS.write_text(json.dumps(results, indent=1))
    run = f"make iq_records, {results['run']}"
    plot_image_rejection(results, run)
    plot_sidebands(results, run)
    write_doc(results)
    print(f"iq_records: wrote {DOC.relative_to(ROOT)} and two plots", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"iq_records: {error}", file=sys.stderr)
        sys.exit(1)
