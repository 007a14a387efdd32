"""Wake-up time from the wake-up bench's record."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .records import read_wrdata

FRAME = 10e-9
FINAL_WINDOW = 200e-9
GATE_BAND_V = 1.3e-3
CM_BAND = 0.01
GATE_FLOOR_V = 0.3
CM_FLOOR_V = 0.3


def frame_means(time, wave, start):
    """Means of wave over consecutive frames from start, with each frame's end time."""
    ends = np.arange(start + FRAME, time[-1] + FRAME / 2, FRAME)
    means = np.array([np.mean(wave[(time >= end - FRAME) & (time < end)]) for end in ends])
    return ends, means


def settle_time(time, wave, band, release):
    """Time after release from which wave stays within band of its final value.

    The final value is the mean over the last FINAL_WINDOW of the record. The
    trace fails when it drifts by more than band within that window, or when it
    never enters the band.
    """
    final_window = time >= time[-1] - FINAL_WINDOW
    if np.count_nonzero(final_window) < 3:
        raise MeasurementError("record too short for its final window")
    final = np.mean(wave[final_window])
    slope = np.polyfit(time[final_window], wave[final_window], 1)[0]
    if abs(slope) * FINAL_WINDOW > band:
        raise MeasurementError(
            f"drifts {abs(slope) * FINAL_WINDOW * 1e3:.2f} mV over the final window")
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if len(outside) == 0:
        raise MeasurementError("never left its final band after release")
    last = outside[-1]
    if final_window[last]:
        raise MeasurementError("never enters its band before the final window")
    return time[last + 1] - release, final


def wakeup_time(time, gate_p, gate_n, common_mode, vdd, release):
    """Worst settling time of the three proxies after release, with the parts."""
    after = time >= release
    time, gate_p, gate_n, common_mode = time[after], gate_p[after], gate_n[after], common_mode[after]
    ends, cm_frames = frame_means(time, common_mode, release)

    # Check for a dead bias first
    final_window = time >= time[-1] - FINAL_WINDOW
    if vdd - np.mean(gate_p[final_window]) < GATE_FLOOR_V:
        raise MeasurementError("Mp_in gate ends near vdd: the PMOS bias is dead")
    if np.mean(gate_n[final_window]) < GATE_FLOOR_V:
        raise MeasurementError("Mn_in gate ends near vss: the NMOS bias is dead")
    final_cm = np.mean(cm_frames[ends >= ends[-1] - FINAL_WINDOW])
    if final_cm < CM_FLOOR_V:
        raise MeasurementError(f"output common mode ends at {final_cm:.3f} V: the outputs are not driven")

    # Settle each proxy into its band
    times = {
        "gate_p": settle_time(time, gate_p, GATE_BAND_V, release)[0],
        "gate_n": settle_time(time, gate_n, GATE_BAND_V, release)[0],
        "out_cm": settle_time(ends, cm_frames, CM_BAND * final_cm, release)[0],
    }
    return max(times.values()), times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=None)
    parser.add_argument("--release", type=float, default=20e-9)
    args = parser.parse_args(argv)
    record = args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wakeup.dat"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        columns = read_wrdata(record, ["gate_p", "gate_n", "out_p", "out_n"])
        worst, parts = wakeup_time(
            columns["time"], columns["gate_p"], columns["gate_n"],
            (columns["out_p"] + columns["out_n"]) / 2, vdd, args.release)
    except MeasurementError as error:
        print(f"wakeup post: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"time_{name}_ns = {value * 1e9:.1f}")
    print(f"time_ns = {worst * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
