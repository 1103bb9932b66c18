"""Reading ngspice wrdata files and finding events in them."""

import os
from pathlib import Path

import numpy as np


class TraceError(ValueError):
    pass


def read(path, count, rows=2):
    """The scale and count vectors of a wrdata file, which repeats the scale before every vector.

    The scale is time, frequency or a swept source, and must not run backwards."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TraceError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < rows or table.shape[1] != 2 * count:
        raise TraceError(f"{path}: expected {2 * count} columns and {rows} rows or more, "
                         f"found {table.shape[1]} x {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise TraceError(f"{path}: holds a value that is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise TraceError(f"{path}: the scale runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


def at(time, signal, moments):
    return np.interp(moments, time, signal)


def supply(argument=None):
    """The supply voltage of the run, from the argument or from signoff's SIGNOFF_VDD."""
    text = argument if argument is not None else os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise TraceError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    value = float(text)
    if not 0.5 < value < 3.6:
        raise TraceError(f"supply voltage {value} V is out of range")
    return value
