"""Waveform measurements shared by the molsnap benches."""

import math

import numpy as np


class MeasureError(Exception):
    pass


def load_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, header has {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsable number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {name.lower(): index for index, name in enumerate(header)}
    waves = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name}")
        waves[name] = data[:, columns[key]]
    return waves


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"sample at {at:g} s lies outside the run")
    return float(np.interp(at, time, value))


def pulses(time, value, level):
    """(start, end) of every interval in which value lies above level."""
    starts = crossings(time, value, level, "rise")
    ends = crossings(time, value, level, "fall")
    result = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            raise MeasureError(f"pulse at {start:g} s never ends")
        result.append((float(start), float(later[0])))
    return result


def fit_line(x, y):
    """Least-squares line y = slope * x + offset."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a line needs two or more points of equal count")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def deviation_pct(x, y):
    """Deviation of each point from the fitted line, in percent of the line's value there."""
    slope, offset = fit_line(x, y)
    line = slope * np.asarray(x, dtype=float) + offset
    if np.any(line == 0):
        raise MeasureError("the fitted line passes through zero at a point")
    return 100.0 * np.abs(np.asarray(y, dtype=float) - line) / np.abs(line)


def reset_observed(time, pd, pulse, rise=0.02):
    """True when pd rose by more than rise volts across a conditional reset pulse."""
    start, end = pulse
    before = sample(time, pd, start - 50e-9)
    after = sample(time, pd, end - 50e-9)
    return after - before > rise


def minimum(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise MeasureError(f"no sample between {start:g} s and {end:g} s")
    return float(min(value[inside].min(), sample(time, value, start), sample(time, value, end)))


def reconstruct(mantissa, exponent, ratio=2):
    return mantissa * ratio ** exponent


def check_finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value
