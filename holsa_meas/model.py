"""Running the real-number model and reading its samples."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import MeasurementError
from . import noise
from .conversion import SAMPLES, gain_in_db, image_rejection_db, phasor, tone
from .records import rising_edges

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/holsa_model.sv", ROOT / "model/tb_holsa_model.sv",
           ROOT / "rtl/holsa_phase_gen.sv"]
SOURCES_IQ = [ROOT / "model/holsa_model.sv", ROOT / "model/tb_holsa_model_iq.sv",
              ROOT / "rtl/holsa_phase_gen.sv", ROOT / "rtl/holsa_phase_gen_iq.sv"]
PARAMETERS = ("gm", "g", "c0", "ch_p", "ch_n", "cr_a_p", "cr_b_p", "cr_a_n", "cr_b_n",
              "cb_p", "cb_n", "follower_gain")

# Parameters that may be left out, with the value that the model then takes
OPTIONAL = {"ron_lo": 0.0, "ron_bank": 0.0, "c_branch": 0.0, "r_branch": 0.0}

FLO = 400e6
N = 4


def write_parameters(path, values):
    """Write the model's parameter file, one "name value" pair a line."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    names = list(PARAMETERS) + [name for name in OPTIONAL if name in values]
    for name in names:
        value = values[name]
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{name} = {value} is not a non-negative number")
    Path(path).write_text("".join(f"{name} {values[name]:.9e}\n" for name in names))


def read_parameters(path):
    """The model's parameter file as a dict, every name present and a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: parameter file not found")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        try:
            name, value = words
            values[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: garbled line '{line}'") from None
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def wire_capacitance(netlist, node):
    """Value of the wire-load capacitor cw_NODE in a SPICE netlist's text (F)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    match = re.search(rf"^cw_{node}\s+{node}\s+\S+\s+([0-9.]+)([fpn])\s*$", netlist,
                      re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise MeasurementError(f"no wire load cw_{node} on {node}")
    return float(match.group(1)) * scale[match.group(2).lower()]


def switch_resistance(closed, open_, frequency):
    """On-resistance (ohm) of an LO switch and the capacitance of X behind it (F).

    closed and open_ are the admittances at the amplifier port of the core with the
    switch closed and open. Their difference is the switch in series with X,
    1 / (Ron + 1 / (j w Cx)).
    """
    return series_rc(complex(closed) - complex(open_), frequency, "LO switch")


def series_rc(admittance, frequency, switch):
    """Resistance (ohm) and capacitance (F) of a resistor in series with a capacitor."""
    if admittance == 0:
        raise MeasurementError(f"the {switch} changes nothing at the amplifier port")
    impedance = 1 / admittance
    if not impedance.real > 0 or not impedance.imag < 0:
        raise MeasurementError(f"the {switch} reads {impedance:.4g} ohm, not a resistor in series with a capacitor")
    return impedance.real, -1 / (2 * math.pi * frequency * impedance.imag)


def bank_resistance(closed, bank, open_, frequency):
    """On-resistance (ohm) of a bank switch and the capacitance of its bank behind it (F).

    closed, bank and open_ are the admittances at the amplifier port of the core with the LO
    switch closed, with the LO switch and SA closed, and with both open. The LO switch and
    X come from closed against open_; what SA adds behind X is the bank switch in series
    with its bank, 1 / (Rbank + 1 / (j w CR)).
    """
    ron, _ = switch_resistance(closed, open_, frequency)
    with_bank = complex(bank) - complex(open_)
    if with_bank == 0:
        raise MeasurementError("the LO switch changes nothing at the amplifier port")
    behind = 1 / (1 / with_bank - ron) - 1 / (1 / (complex(closed) - complex(open_)) - ron)
    return series_rc(behind, frequency, "bank switch")


def admittance_network(frequencies, admittances, worst=0.05):
    """Output admittance as G0 + j w Cinf + a series RC branch, fitted over frequency.

    Returns G0 (S), Cinf (F), the branch capacitance (F) and resistance (ohm). For each
    branch time constant on a grid the three other values are a linear least-squares fit,
    each point weighted by its own magnitude, and the time constant with the smallest
    residual is kept. A fit that misses any point by more than worst fails.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if len(frequencies) < 4 or len(frequencies) != len(admittances):
        raise MeasurementError(f"{len(frequencies)} admittance points are too few to fit a branch")
    if not np.all(np.isfinite(admittances)) or np.any(admittances == 0):
        raise MeasurementError("the admittance sweep holds a zero or a non-finite point")
    omega = 2 * np.pi * frequencies
    weight = 1 / np.abs(admittances)
    target = np.concatenate([admittances.real * weight, admittances.imag * weight])
    best = None
    for tau in np.logspace(-13, -8, 1001):
        columns = np.column_stack([np.ones_like(omega), 1j * omega, 1j * omega / (1 + 1j * omega * tau)])
        matrix = np.vstack([columns.real * weight[:, None], columns.imag * weight[:, None]])
        values, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = float(np.sum((matrix @ values - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, tau, values)
    _, tau, (g0, c_inf, c_branch) = best
    if not (g0 > 0 and c_inf > 0 and c_branch > 0):
        raise MeasurementError(f"the admittance fits no branch (G0 {g0:.3g} S, Cinf {c_inf:.3g} F, "
                               f"branch {c_branch:.3g} F)")
    fitted = g0 + 1j * omega * c_inf + 1j * omega * c_branch / (1 + 1j * omega * tau)
    miss = float(np.max(np.abs(fitted / admittances - 1)))
    if miss > worst:
        raise MeasurementError(f"the admittance network misses the sweep by {miss * 100:.1f}%")
    return float(g0), float(c_inf), float(c_branch), float(tau / c_branch)


def switch_delays(time, lo_p, lo_n, sa, sb, level, start):
    """LO dead time and the delays (s) from the LO edge to SA or SB opening and to the other closing.

    Every line is taken where it crosses level, the gate voltage at which a core switch starts
    to conduct. The dead time is the mean time from one LO line falling through level to the
    other rising through it. The delays run from lo_p rising through level; each opening after
    start is paired with the last lo_p rise before it and the next closing of the other bank's
    switch after it.
    """
    lo_rises = rising_edges(time, lo_p, level)
    gaps = []
    for rising, falling in ((lo_p, lo_n), (lo_n, lo_p)):
        gaps += handover_gaps(time, falling, rising, level, start, 0.25 / FLO)
    if len(gaps) < 8:
        raise MeasurementError(f"only {len(gaps)} LO handovers found through {level:.3f} V after {start * 1e9:.0f} ns")
    opening, closing = bank_delays(time, lo_rises, sa, sb, level, start)
    return float(np.mean(gaps)), opening, closing


def handover_gaps(time, outgoing, incoming, level, start, window):
    """Dead times (s) from outgoing falling through level to incoming rising through it.

    Each rise of incoming after start is paired with the nearest fall of outgoing; pairs
    further apart than window are not handovers and are left out. An overlap is negative.
    """
    falls = rising_edges(time, -outgoing, -level, start)
    gaps = []
    if len(falls) == 0:
        return gaps
    for instant in rising_edges(time, incoming, level, start):
        nearest = falls[np.argmin(np.abs(falls - instant))]
        if abs(instant - nearest) < window:
            gaps.append(instant - nearest)
    return gaps


def bank_delays(time, lo_rises, sa, sb, level, start):
    """Mean delays (s) from the LO rise before SA or SB opens to that opening and to the other closing."""
    breaks, makes = [], []
    for opening, closing in ((sa, sb), (sb, sa)):
        opens = rising_edges(time, -opening, -level, start)
        closes = rising_edges(time, closing, level, start)
        for instant in opens:
            before = lo_rises[lo_rises < instant]
            after = closes[closes > instant]
            if len(before) == 0 or len(after) == 0:
                continue
            breaks.append(instant - before[-1])
            makes.append(after[0] - before[-1])
    if len(breaks) < 4:
        raise MeasurementError(f"only {len(breaks)} switch handovers found after {start * 1e9:.0f} ns")
    return float(np.mean(breaks)), float(np.mean(makes))


def phase_gaps(time, phases, level, start):
    """Mean dead time (s) of each handover of the four LO phases, lo_0 to lo_90 first.

    phases holds lo_0, lo_90, lo_180 and lo_270 in that order. A handover's dead time runs
    from the outgoing phase falling through level to the incoming one rising through it,
    so an overlap is negative.
    """
    gaps = []
    for index, outgoing in enumerate(phases):
        incoming = phases[(index + 1) % len(phases)]
        found = handover_gaps(time, outgoing, incoming, level, start, 0.125 / FLO)
        if len(found) < 4:
            raise MeasurementError(f"only {len(found)} handovers of phase {index} to the next found "
                                   f"through {level:.3f} V after {start * 1e9:.0f} ns")
        gaps.append(float(np.mean(found)))
    return gaps


def window_widths(time, phases, level, start):
    """Mean time (s) that each phase spends above level, each window from its rise to its fall."""
    widths = []
    for index, phase in enumerate(phases):
        rises = rising_edges(time, phase, level, start)
        falls = rising_edges(time, -phase, -level, start)
        found = [falls[falls > rise][0] - rise for rise in rises[:-1] if np.any(falls > rise)]
        if len(found) < 4:
            raise MeasurementError(f"only {len(found)} windows of phase {index} found through {level:.3f} V")
        widths.append(float(np.mean(found)))
    return widths


def iq_timing(time, phases, banks, level, start):
    """LO and bank switch timing of an I/Q run (s), every line taken through level.

    phases holds lo_0, lo_90, lo_180 and lo_270, banks the lines (sa, sb, sa_q, sb_q). Returns
    the mean dead time of the four handovers and each of them, the I core's bank delays
    after lo_0 rises and the Q core's after lo_270 rises (as switch_delays takes them), and
    the lo2x duty that gives the model's divider the same difference between the I and Q
    windows: each window is duty T/2 or (1 - duty) T/2 less the dead time, so
    duty = 1/2 + (wI - wQ) / T.
    """
    gaps = phase_gaps(time, phases, level, start)
    opening, closing = bank_delays(time, rising_edges(time, phases[0], level), banks[0], banks[1],
                                   level, start)
    opening_q, closing_q = bank_delays(time, rising_edges(time, phases[3], level), banks[2], banks[3],
                                       level, start)
    widths = window_widths(time, phases, level, start)
    duty = 0.5 + ((widths[0] + widths[2]) - (widths[1] + widths[3])) / 2 * FLO
    return {"gap": float(np.mean(gaps)), "gaps": gaps, "open": opening, "close": closing,
            "open_q": opening_q, "close_q": closing_q, "widths": widths, "duty": float(duty)}


def read_samples(path):
    """Times and outputs that the model recorded at each rising sclk edge."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: model samples not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "outp", "outn"]:
        raise MeasurementError(f"{path}: no header line 'time outp outn'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled sample ({error})") from None
    if data.size == 0 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: no usable samples")
    return data[:, 0], data[:, 1], data[:, 2]


def simulate(parameters, folder, sources, settings):
    """Compile the model with its testbench, run it with the settings as plusargs, return the samples' file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "model_parameters.txt"
    if isinstance(parameters, (str, Path)):
        parameter_file = Path(parameters)
    else:
        write_parameters(parameter_file, parameters)
    binary = folder / "model.vvp"
    samples = folder / "model_samples.txt"
    samples.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+params={parameter_file}", f"+samples={samples}"]
    arguments += [f"+{name}" if value is True else f"+{name}={value}"
                  for name, value in settings.items() if value is not False]
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        lines = (result.stdout + result.stderr).splitlines()
        reasons = [line.strip() for line in lines if "holsa_model" in line] or lines[-1:]
        raise MeasurementError(f"model run failed: {' '.join(reasons) or 'no output'}")
    return samples


def run(parameters, folder, frequency=403.125e6, amplitude=1e-3, phase_deg=73.0, stop_ns=425.0,
        swap_lo=False, break_ns=0.0, make_ns=0.0, gap_ns=0.0):
    """Simulate the model in Icarus and return its samples (time, outp, outn)."""
    settings = {"frequency": frequency, "amplitude": amplitude, "phase": phase_deg, "stop": stop_ns,
                "break": break_ns, "make": make_ns, "gap": gap_ns, "swap_lo": bool(swap_lo)}
    return read_samples(simulate(parameters, folder, SOURCES, settings))


def run_iq(parameters, folder, frequency=403.125e6, amplitude=1e-3, phase_deg=73.0, stop_ns=425.0,
           break_ns=0.0, make_ns=0.0, gap_ns=0.0, duty=0.5, skew_ns=0.0, break_q_ns=None,
           make_q_ns=None):
    """Simulate the I/Q pair's model in Icarus; return the time and {"i": (outp, outn), "q": ...}.

    duty is lo2x's high time over its period. A positive skew_ns delays the Q core's phases
    and a negative one the I core's. The Q core's bank lines take break_ns and make_ns
    unless break_q_ns and make_q_ns are given.
    """
    settings = {"frequency": frequency, "amplitude": amplitude, "phase": phase_deg, "stop": stop_ns,
                "break": break_ns, "make": make_ns, "gap": gap_ns, "duty": duty, "skew": skew_ns}
    if (break_q_ns is None) != (make_q_ns is None):
        raise MeasurementError("the Q core's switch delays go together")
    if break_q_ns is not None:
        settings.update(break_q=break_q_ns, make_q=make_q_ns)
    path = simulate(parameters, folder, SOURCES_IQ, settings)
    time, columns = read_columns(path, ["outp_i", "outn_i", "outp_q", "outn_q"])
    return time, {side: (columns[f"outp_{side}"], columns[f"outn_{side}"]) for side in ("i", "q")}


def read_columns(path, names):
    """Times and the named columns of a model samples file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: model samples not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", *names]:
        raise MeasurementError(f"{path}: no header line 'time {' '.join(names)}'")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled sample ({error})") from None
    if data.size == 0 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: no usable samples")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def phasors_iq(time, outputs, start, count=SAMPLES, bin_index=1):
    """Complex IF phasors (V) of the I and Q outputs over count samples from start."""
    chosen = time >= start
    if np.count_nonzero(chosen) < count:
        raise MeasurementError(f"only {np.count_nonzero(chosen)} model samples after {start * 1e9:.0f} ns")
    if not 0 < bin_index < count / 2:
        raise MeasurementError(f"bin {bin_index} is not inside the band of {count} samples")
    return {side: phasor((outp - outn)[chosen][:count], bin_index)
            for side, (outp, outn) in outputs.items()}


def iq_figures(time, outputs, start, amplitude, count=SAMPLES, bin_index=1):
    """Gains of both paths, image rejection and phase of Q against I, as the I/Q conversion post takes them."""
    phasors = phasors_iq(time, outputs, start, count, bin_index)
    figures = {f"gain_{side}_db": gain_in_db(phasors[side], amplitude) for side in ("i", "q")}
    figures["image_rejection_db"] = float(image_rejection_db(phasors["i"], phasors["q"]))
    figures["q_phase_deg"] = float(np.degrees(np.angle(phasors["q"] / phasors["i"])))
    return figures


def sideband_gains(time, outputs, start, amplitude, count=SAMPLES, bin_index=1):
    """Gains (dB) of the wanted I - jQ and the image I + jQ, each over the input amplitude.

    With the input above the LO the first is the upper sideband's own gain and the second
    what leaks into the lower; with the input below the LO the roles swap.
    """
    phasors = phasors_iq(time, outputs, start, count, bin_index)
    upper = abs(phasors["i"] - 1j * phasors["q"]) / 2
    lower = abs(phasors["i"] + 1j * phasors["q"]) / 2
    return tuple(20 * math.log10(value / amplitude) if value > 0 else -math.inf for value in (upper, lower))


def gain_db(time, outp, outn, start, amplitude, count=SAMPLES, bin_index=1):
    """Gain of one tone over count samples from start, as the conversion post takes it."""
    chosen = time >= start
    if np.count_nonzero(chosen) < count:
        raise MeasurementError(f"only {np.count_nonzero(chosen)} model samples after {start * 1e9:.0f} ns")
    if not 0 < bin_index < count / 2:
        raise MeasurementError(f"bin {bin_index} is not inside the band of {count} samples")
    differential = (outp - outn)[chosen][:count]
    gain = tone(differential, bin_index) / amplitude
    if gain <= 0:
        raise MeasurementError("no output tone at the IF bin")
    return 20 * math.log10(gain)


def ideal_gain(intermediate, gm, ch, cr, cb, follower_gain=1.0, flo=FLO, n=N):
    """Charge-sharing gain with G and C0 at zero, signed at zero IF.

    *A Study on Design of Low Noise Direct Sampling Mixer*, section 2, eq. (1)
    to (4), gives gm TLO/2 sinc(pi f TLO/2) IIR1 FIR IIR2 for one side that
    integrates in the LO high half. Here both halves of the amplifier are
    commutated onto each side and the output is differential, so the gain is
    twice that: 2 gm N TLO / (pi CR) at zero IF.
    """
    period = 1.0 / flo
    if intermediate == 0:
        return 2 * gm * n * period / (math.pi * cr) * follower_gain
    z = np.exp(2j * np.pi * intermediate * period)
    iir1 = 1 / (cr + ch * (1 - z ** -n))
    fir = (1 - z ** -n) / (1 - z ** -1)
    iir2 = cr / (cr + cb * (1 - z ** -n))
    return 2 * gm * period / math.pi * abs(iir1 * fir * iir2) * follower_gain


def iq_sideband_gains(intermediate, gm, g, c0, ch, cr, cb, follower_gain=1.0, flo=FLO, fs=100e6):
    """Conductance estimate of one path's gain for a tone above the LO and one below it.

    Each X node meets an amplifier half for half of the LO period, so G loads it by G/2,
    and C0 carries charge from the node that the half left a quarter period before, the
    other core's. With z = vI + j vQ per X node,

        (CH + CR) dz/dt = gm/2 drive - (G/2 + fs CR + 2 fLO C0) z + j 2 fLO C0 z,

    so the response is that of the single path with 1/Reff = 2 fLO C0 + fs CR + G/2,
    shifted up by 2 fLO C0 / (2 pi (CH + CR)). A tone above the LO drives z at -IF (Q leads
    I) and one below it at +IF, so the tone below the LO sees the higher gain. The 25%
    window's fundamental is 1/sqrt(2) of the 50% window's. Returns (upper, lower) from the
    RF pins to the outputs, the dump into CB included; the noise bench's estimate of the
    pair's gain to CB is the same, before the follower.
    """
    upper, lower = noise.conversion_gain_iq(intermediate, gm, c0, g, ch, cr, cb, flo, fs)
    return float(upper * follower_gain), float(lower * follower_gain)

