#!/usr/bin/env python3
"""Settling of the long conversion run"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from holsa_meas import MeasurementError  # noqa: E402
from holsa_meas.conversion import SAMPLES, sample, tone  # noqa: E402
from holsa_meas.records import read_wrdata, rising_edges  # noqa: E402

WINDOWS_NS = [140, 460, 780]
NODES = ["xmacro.vcm", "xmacro.vref", "xmacro.ta_p", "xmacro.ta_n", "xmacro.vtrim"]


def window(columns, vdd, start):
    """Gain, offset, common-mode drift and node means over SAMPLES sclk edges after start."""
    edges = rising_edges(columns["time"], columns["sclk"], vdd / 2, start)
    if len(edges) < SAMPLES:
        raise MeasurementError(f"only {len(edges)} sample-clock edges after {start * 1e9:.0f} ns")
    instants = edges[:SAMPLES]
    time = columns["time"]
    differential = sample(time, columns["outp"] - columns["outn"], instants)
    common_mode = sample(time, (columns["outp"] + columns["outn"]) / 2, instants)
    half = SAMPLES // 2
    inside = (time >= instants[0]) & (time <= instants[-1])
    amplifier_cm = (columns["xmacro.ta_p"] + columns["xmacro.ta_n"]) / 2
    return {
        "gain_db": 20 * np.log10(tone(differential) / 1e-3),
        "offset_mv": 1e3 * np.mean(differential),
        "cm_drift_mv": 1e3 * (np.mean(common_mode[half:]) - np.mean(common_mode[:half])),
        "out_cm_v": np.mean(common_mode),
        "ta_cm_error_mv": 1e3 * np.mean((amplifier_cm - columns["xmacro.vref"])[inside]),
        "vcm_v": np.mean(columns["xmacro.vcm"][inside]),
        "vtrim_v": np.mean(columns["xmacro.vtrim"][inside]),
    }


def main():
    record = Path(os.environ.get("SIGNOFF_DIR", ".")) / "conversion.dat"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    columns = read_wrdata(record, ["outp", "outn", "sclk", *NODES])

    # Report each window that the record holds
    end_ns = columns["time"][-1] * 1e9
    for start in [start for start in WINDOWS_NS if start + 330 <= end_ns]:
        print(f"settle: window from {start} ns")
        for name, value in window(columns, vdd, start * 1e-9).items():
            print(f"{name}_{start} = {value:.4f}")

    # Trace the output common mode in 40 ns steps
    time = columns["time"]
    common_mode = (columns["outp"] + columns["outn"]) / 2
    for begin in range(40, int(end_ns) - 30, 40):
        inside = (time >= begin * 1e-9) & (time < (begin + 40) * 1e-9)
        print(f"settle: output common mode {begin} to {begin + 40} ns: "
              f"{np.mean(common_mode[inside]):.5f} V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
