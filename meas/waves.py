import math

import numpy as np


class MeasureError(Exception):
    """A waveform or a figure that can't be taken."""


# FILES
def load(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    header = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line is not numeric") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name}")
        columns[name] = table[:, header.index(name.lower())]
    return columns


# TIME
def at(time, values, when):
    """Linear interpolation inside the record; outside it is an error."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))


def edges(time, values, level, rising=True):
    """Times where the signal crosses level in one direction, interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for i in index:
        share = (level - values[i]) / (values[i + 1] - values[i])
        found.append(float(time[i] + share * (time[i + 1] - time[i])))
    return found


def finite(value, what):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{what} is not a number")
    return value


def mean(time, values, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, values, start)], values[inside], [at(time, values, stop)]))
    return float(np.trapezoid(v, t) / (stop - start))
