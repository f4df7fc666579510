"""Waveforms written by ngspice's wrdata"""

import numpy as np


def read(path, names, scale="time"):
    """{name: array} for the scale and each named vector, from wrdata with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != scale:
            raise ValueError(f"{path}: the first line is not a wrdata header with {scale}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header) or len(data) < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names, {len(data)} rows")
    columns = {name.lower(): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in [scale, *names] if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(columns[scale]) <= 0):
        raise ValueError(f"{path}: {scale} does not rise")
    return {name: columns[name.lower()] for name in [scale, *names]}


def window(time, value, start, stop):
    """The samples between start and stop, with both ends interpolated onto the edges."""
    # Allow the run's own rounding at either end
    slack = 1e-6 * (time[-1] - time[0])
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([edges[0]], value[inside], [edges[1]]))
