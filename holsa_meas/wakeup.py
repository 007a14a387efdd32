"""Wake-up time from the wake-up bench's record."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .records import read_wrdata

FRAME = 10e-9
FINAL_WINDOW = 100e-9
DRIFT_SPAN = 200e-9
BAND = 0.01
CURRENT_FLOOR_A = 100e-6
CM_FLOOR_V = 0.3
CURRENTS = ("mp_in_p", "mp_in_n", "mn_in_p", "mn_in_n")


def frame_means(time, wave, start):
    """Means of wave over consecutive frames from start, with each frame's end time."""
    ends = np.arange(start + FRAME, time[-1] + FRAME / 2, FRAME)
    means = np.array([np.mean(wave[(time >= end - FRAME) & (time < end)]) for end in ends])
    return ends, means


def settle_time(time, wave, release, name):
    """Time after release from which wave stays within BAND of its final value.

    The final value is the mean over the last FINAL_WINDOW of the record. The
    trace fails when its slope there would carry it across the band within
    DRIFT_SPAN, or when it never enters the band before that window.
    """
    final_window = time >= time[-1] - FINAL_WINDOW
    if np.count_nonzero(final_window) < 3:
        raise MeasurementError("record too short for its final window")
    final = np.mean(wave[final_window])
    band = BAND * abs(final)
    drift = abs(np.polyfit(time[final_window], wave[final_window], 1)[0]) * DRIFT_SPAN
    if drift > band:
        raise MeasurementError(
            f"{name} drifts by {drift / abs(final):.2%} of its final value per "
            f"{DRIFT_SPAN * 1e9:.0f} ns in the final window")
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if len(outside) == 0:
        raise MeasurementError(f"{name} never left its final band after release")
    last = outside[-1]
    if final_window[last]:
        raise MeasurementError(f"{name} never enters its band before the final window")
    return time[last + 1] - release


def wakeup_time(time, currents, common_mode, release):
    """Worst settling time of the input devices' currents and the output common mode, with the parts.

    common_mode is one trace, or a dict of named traces (one for each output pair).
    """
    if not isinstance(common_mode, dict):
        common_mode = {"out_cm": common_mode}
    after = time >= release
    time = time[after]
    frames = {}
    for name, current in currents.items():
        ends, means = frame_means(time, current[after], release)
        frames[name] = np.abs(means)
    for name, trace in common_mode.items():
        ends, frames[name] = frame_means(time, trace[after], release)

    # Check for a dead bias first
    final_frames = ends >= ends[-1] - FINAL_WINDOW
    for name in currents:
        final = np.mean(frames[name][final_frames])
        if final < CURRENT_FLOOR_A:
            raise MeasurementError(f"{name} ends at {final * 1e6:.1f} uA: the amplifier bias is dead")
    for name in common_mode:
        final_cm = np.mean(frames[name][final_frames])
        if final_cm < CM_FLOOR_V:
            raise MeasurementError(f"{name} ends at {final_cm:.3f} V: the outputs are not driven")

    # Settle each frame mean into its band
    times = {name: settle_time(ends, means, release, name) for name, means in frames.items()}
    return max(times.values()), times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default=None)
    parser.add_argument("--release", type=float, default=20e-9)
    parser.add_argument("--iq", action="store_true", help="the I/Q pair's two output pairs")
    args = parser.parse_args(argv)
    record = args.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wakeup.dat"
    suffixes = ("_i", "_q") if args.iq else ("",)
    try:
        outputs = [f"out_{side}{suffix}" for suffix in suffixes for side in ("p", "n")]
        columns = read_wrdata(record, [*CURRENTS, *outputs])
        common_mode = {f"out_cm{suffix}": (columns[f"out_p{suffix}"] + columns[f"out_n{suffix}"]) / 2
                       for suffix in suffixes}
        worst, parts = wakeup_time(
            columns["time"], {name: columns[name] for name in CURRENTS}, common_mode, args.release)
    except MeasurementError as error:
        print(f"wakeup post: {error}", file=sys.stderr)
        return 1
    for name, value in parts.items():
        print(f"time_{name}_ns = {value * 1e9:.1f}")
    print(f"time_ns = {worst * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
