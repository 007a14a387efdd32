"""Reading ngspice wrdata records."""

from pathlib import Path

import numpy as np

from . import MeasurementError


def read_wrdata(path, required):
    """Return the columns of a wrdata file (written with wr_singlescale and wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record not found")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: garbled record ({error})") from None
    if not header or data.size == 0:
        raise MeasurementError(f"{path}: empty record")
    if data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: record holds values that are not numbers")
    names = [name.lower() for name in header]
    columns = {}
    for name in ["time", *required]:
        key = name.lower()
        if key not in names:
            raise MeasurementError(f"{path}: no column {name} (has {', '.join(header)})")
        columns[name] = data[:, names.index(key)]
    if np.any(np.diff(columns["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def rising_edges(time, wave, threshold, start=0.0):
    """Times at which wave crosses threshold upwards after start, by linear interpolation."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    return edges[edges >= start]
