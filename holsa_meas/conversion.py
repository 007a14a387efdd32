"""Conversion gain, offset and settling from the conversion bench's record."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .records import read_wrdata, rising_edges

SAMPLES = 32
START = 100e-9
START_IQ = 150e-9
SETTLE_LIMIT_V = 1e-3


def sample(time, wave, instants):
    """Wave at the given instants, by linear interpolation."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(instants, time, wave)


def phasor(samples, bin_index=1):
    """Complex peak amplitude of one DFT bin of a coherent record."""
    spectrum = np.fft.rfft(samples)
    return 2.0 * spectrum[bin_index] / len(samples)


def tone(samples, bin_index=1):
    """Peak amplitude of one DFT bin of a coherent record."""
    return abs(phasor(samples, bin_index))


def image_rejection_db(phasor_i, phasor_q):
    """Wanted over image sideband of an I/Q pair, in dB, for an RF tone above the LO.

    With the Q core's LO a quarter period after the I core's, a tone above the LO gives
    I = cos(wt) and Q = -sin(wt) at IF, so I - jQ holds the tone and I + jQ its image.
    A tone below the LO, or I and Q exchanged, gives a negative figure.
    """
    wanted = abs(phasor_i - 1j * phasor_q)
    image = abs(phasor_i + 1j * phasor_q)
    if wanted == 0:
        raise MeasurementError("no wanted sideband in the I/Q pair")
    if image == 0:
        return np.inf
    return 20 * np.log10(wanted / image)


def check_settled(common_mode, limit=SETTLE_LIMIT_V):
    """Fail when the first and last halves of the common mode differ by more than limit."""
    half = len(common_mode) // 2
    drift = abs(np.mean(common_mode[half:]) - np.mean(common_mode[:half]))
    if drift > limit:
        raise MeasurementError(
            f"output common mode moves {drift * 1e3:.2f} mV across the window: not settled")
    return drift


def sample_instants(time, sclk, vdd, start):
    """The first SAMPLES rising edges of sclk after start, evenly spaced."""
    edges = rising_edges(time, sclk, vdd / 2, start)
    if len(edges) < SAMPLES:
        raise MeasurementError(f"only {len(edges)} sample-clock edges after {start * 1e9:.0f} ns")
    instants = edges[:SAMPLES]
    period = np.diff(instants)
    if np.ptp(period) > 0.05 * np.mean(period):
        raise MeasurementError("sample-clock edges are not evenly spaced")
    return instants


def read_output(time, outp, outn, instants, bin_index):
    """IF phasor in volts, offset in mV and common-mode drift in mV of one output pair."""
    differential = sample(time, outp - outn, instants)
    common_mode = sample(time, (outp + outn) / 2, instants)
    drift = check_settled(common_mode)
    return phasor(differential, bin_index), 1e3 * np.mean(differential), 1e3 * drift


def gain_in_db(output_phasor, amplitude):
    """Conversion gain in dB of one output phasor."""
    if abs(output_phasor) <= 0:
        raise MeasurementError("no output tone at the IF bin")
    return 20 * np.log10(abs(output_phasor) / amplitude)


def measure(time, outp, outn, sclk, vdd, start, amplitude, bin_index=1):
    """Gain in dB, offset in mV and common-mode drift in mV over SAMPLES sclk edges after start."""
    instants = sample_instants(time, sclk, vdd, start)
    output, offset_mv, drift_mv = read_output(time, outp, outn, instants, bin_index)
    return gain_in_db(output, amplitude), offset_mv, drift_mv


def measure_iq(time, outputs, sclk, vdd, start, amplitude, bin_index=1):
    """Figures of the I/Q pair; outputs maps "i" and "q" to (outp, outn)."""
    instants = sample_instants(time, sclk, vdd, start)
    figures = {}
    phasors = {}
    for path in ("i", "q"):
        outp, outn = outputs[path]
        phasors[path], offset_mv, drift_mv = read_output(time, outp, outn, instants, bin_index)
        figures[f"gain_{path}_db"] = gain_in_db(phasors[path], amplitude)
        figures[f"offset_{path}_mv"] = offset_mv
        figures[f"cm_drift_{path}_mv"] = drift_mv
    figures["gain_db"] = min(figures["gain_i_db"], figures["gain_q_db"])
    figures["image_rejection_db"] = image_rejection_db(phasors["i"], phasors["q"])
    figures["q_phase_deg"] = float(np.degrees(np.angle(phasors["q"] / phasors["i"])))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=None)
    parser.add_argument("--start", type=float, default=None,
                        help=f"first sample after this time, default {START} s or {START_IQ} s with --iq")
    parser.add_argument("--amplitude", type=float, default=1e-3)
    parser.add_argument("--bin", type=int, default=1, help="IF bin of the 32 samples")
    parser.add_argument("--iq", action="store_true", help="read the I/Q pair's four outputs")
    args = parser.parse_args(argv)
    if not 0 < args.bin < SAMPLES // 2:
        print(f"conversion post: bin {args.bin} is outside 1 to {SAMPLES // 2 - 1}", file=sys.stderr)
        return 1
    record = args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "conversion.dat"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.start is None:
        args.start = START_IQ if args.iq else START
    if args.iq:
        return main_iq(record, vdd, args)
    try:
        columns = read_wrdata(record, ["outp", "outn", "sclk"])
        gain_db, offset_mv, drift_mv = measure(
            columns["time"], columns["outp"], columns["outn"], columns["sclk"],
            vdd, args.start, args.amplitude, args.bin)
    except MeasurementError as error:
        print(f"conversion post: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain_db:.3f}")
    print(f"offset_mv = {offset_mv:.3f}")
    print(f"cm_drift_mv = {drift_mv:.3f}")
    return 0


def main_iq(record, vdd, args):
    """Print the I/Q pair's figures, or fail with the reason."""
    try:
        columns = read_wrdata(record, ["outp_i", "outn_i", "outp_q", "outn_q", "sclk"])
        outputs = {path: (columns[f"outp_{path}"], columns[f"outn_{path}"]) for path in ("i", "q")}
        figures = measure_iq(columns["time"], outputs, columns["sclk"], vdd, args.start,
                             args.amplitude, args.bin)
    except MeasurementError as error:
        print(f"conversion post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
