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
SETTLE_LIMIT_V = 1e-3


def sample(time, wave, instants):
    """Wave at the given instants, by linear interpolation."""
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError("a sampling instant lies outside the record")
    return np.interp(instants, time, wave)


def tone(samples, bin_index=1):
    """Peak amplitude of one DFT bin of a coherent record."""
    spectrum = np.fft.rfft(samples)
    return 2.0 * abs(spectrum[bin_index]) / len(samples)


def check_settled(common_mode, limit=SETTLE_LIMIT_V):
    """Fail when the first and last halves of the common mode differ by more than limit."""
    half = len(common_mode) // 2
    drift = abs(np.mean(common_mode[half:]) - np.mean(common_mode[:half]))
    if drift > limit:
        raise MeasurementError(
            f"output common mode moves {drift * 1e3:.2f} mV across the window: not settled")
    return drift


def measure(time, outp, outn, sclk, vdd, start, amplitude, bin_index=1):
    """Gain in dB, offset in mV and common-mode drift in mV over SAMPLES sclk edges after start."""
    edges = rising_edges(time, sclk, vdd / 2, start)
    if len(edges) < SAMPLES:
        raise MeasurementError(f"only {len(edges)} sample-clock edges after {start * 1e9:.0f} ns")
    instants = edges[:SAMPLES]
    period = np.diff(instants)
    if np.ptp(period) > 0.05 * np.mean(period):
        raise MeasurementError("sample-clock edges are not evenly spaced")
    differential = sample(time, outp - outn, instants)
    common_mode = sample(time, (outp + outn) / 2, instants)
    drift = check_settled(common_mode)
    gain = tone(differential, bin_index) / amplitude
    if gain <= 0:
        raise MeasurementError("no output tone at the IF bin")
    return 20 * np.log10(gain), 1e3 * np.mean(differential), 1e3 * drift


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=None)
    parser.add_argument("--start", type=float, default=START)
    parser.add_argument("--amplitude", type=float, default=1e-3)
    parser.add_argument("--bin", type=int, default=1, help="IF bin of the 32 samples")
    args = parser.parse_args(argv)
    if not 0 < args.bin < SAMPLES // 2:
        print(f"conversion post: bin {args.bin} is outside 1 to {SAMPLES // 2 - 1}", file=sys.stderr)
        return 1
    record = args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "conversion.dat"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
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


if __name__ == "__main__":
    sys.exit(main())
