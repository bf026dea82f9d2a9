"""Reading of ngspice wrdata tables and edge finding."""

from pathlib import Path

import numpy as np


def read_wrdata(path, names):
    """{name: values, 'time': times} from a wrdata file of len(names) vectors on one time axis."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} was not written: the simulation did not finish")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a wrdata table: {error}") from None
    if table.shape[1] != 2 * len(names) or len(table) < 2:
        raise ValueError(f"{path} has {table.shape[1]} columns and {len(table)} rows, not {2 * len(names)} columns of data")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards, so it holds more than one analysis")
    found = {"time": time}
    for index, name in enumerate(names):
        found[name] = table[:, 2 * index + 1]
    return found


def value_at(time, values, when):
    """Linear interpolation of a waveform at the given times."""
    when = np.asarray(when, dtype=float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise ValueError(f"a sample time lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(when, time, values)


def rising_edges(time, values, threshold):
    """Times at which the waveform crosses the threshold upwards, interpolated."""
    above = values > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_edges(time, values, threshold):
    return rising_edges(time, -values, -threshold)
