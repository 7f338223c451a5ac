import math

import numpy as np


def read_tokens(path):
    """The words of each non-blank line of a text file, which must exist and hold at least one."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    lines = [tokens for tokens in lines if tokens]
    if not lines:
        raise ValueError(f"{path} is empty")
    return lines


def read_wrdata(path):
    lines = read_tokens(path)

    names = [name.lower() for name in lines[0]]
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise ValueError(f"{path} has no vector names on its first line")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a vector name")

    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path} has no data rows")

    values = []
    for number, tokens in enumerate(rows, start=2):
        if len(tokens) != len(names):
            raise ValueError(f"{path} line {number}: {len(tokens)} values for {len(names)} names")
        try:
            row = [float(token) for token in tokens]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path} line {number}: non-finite value")
        values.append(row)

    table = np.array(values)
    return {name: table[:, column] for column, name in enumerate(names)}


def _trace(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise ValueError("time and volts must be 1-D arrays of equal length")
    if len(time) < 2:
        raise ValueError("a trace needs at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ValueError("trace holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, volts


def crossings(time, volts, level, edge):
    time, volts = _trace(time, volts)
    if edge == "rise":
        found = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    elif edge == "fall":
        found = np.nonzero((volts[:-1] > level) & (volts[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    t0, t1 = time[found], time[found + 1]
    v0, v1 = volts[found], volts[found + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


class ShortRecord(ValueError):
    """A record that holds fewer whole periods than a frequency needs."""


def frequency(time, volts, level, settle=0.0, periods=10):
    if periods < 1:
        raise ValueError("periods must be at least 1")
    rises = crossings(time, volts, level, "rise")
    rises = rises[rises >= settle]
    if len(rises) - 1 < periods:
        raise ShortRecord(f"{max(len(rises) - 1, 0)} whole periods after {settle} s, need {periods}")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def whole_periods(time, volts, level, settle, periods):
    """First and last rising crossing of exactly the given number of whole periods after the settle time.

    The window does not depend on how far the record runs past its last crossing.
    """
    if periods < 1 or int(periods) != periods:
        raise ValueError("periods must be a whole number of at least 1")
    rises = crossings(time, volts, level, "rise")
    rises = rises[rises >= settle]
    if len(rises) - 1 < periods:
        raise ShortRecord(f"{max(len(rises) - 1, 0)} whole periods after {settle} s, need {periods}")
    return float(rises[0]), float(rises[int(periods)])


def sample(time, volts, instants):
    time, volts = _trace(time, volts)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise ValueError("sample instants must be finite")
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise ValueError(f"sample instant outside the record {time[0]} .. {time[-1]} s")
    return np.interp(instants, time, volts)


def read_values(path):
    """Lines 'name = number', as ngspice's print writes them for vectors of one point."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ValueError(f"{path} is empty")

    values = {}
    for number, line in enumerate(lines, start=1):
        name, equals, text = line.partition("=")
        name = name.strip().lower()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or " " in name or not math.isfinite(value):
            raise ValueError(f"{path} line {number} is not 'name = number': {line[:80]}")
        if name in values:
            raise ValueError(f"{path} line {number} repeats {name}")
        values[name] = value
    return values


def average(time, values, start=0.0, end=None):
    """Time average from start to end, or to the end of the record, by the trapezoid rule, for uneven steps.

    With an end, the window's edges are interpolated, so that it holds whole periods exactly.
    """
    time, values = _trace(time, values)
    if end is None:
        window = time >= start
        if np.count_nonzero(window) < 2:
            raise ValueError(f"fewer than 2 points after {start}")
        return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))
    if not (time[0] <= start < end <= time[-1]):
        raise ValueError(f"window {start} to {end} s outside the record {time[0]} to {time[-1]} s or empty")
    inside = (time > start) & (time < end)
    edges_time = np.concatenate(([start], time[inside], [end]))
    edges_values = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.trapezoid(edges_values, edges_time) / (end - start))
