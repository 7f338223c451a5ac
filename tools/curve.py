import math

import numpy as np


def _points(inputs, outputs, least):
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise ValueError("inputs and outputs must be 1-D arrays of equal length")
    if len(inputs) < least:
        raise ValueError(f"{len(inputs)} points, need at least {least}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ValueError("points hold non-finite values")
    return inputs, outputs


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}, not finite")
    return value


def peak_deviation(f_minus, f_zero, f_plus):
    f_minus = _finite(f_minus, "f_minus")
    f_zero = _finite(f_zero, "f_zero")
    f_plus = _finite(f_plus, "f_plus")
    return min(f_plus - f_zero, f_zero - f_minus)


def nonlinearity_pct(inputs, freqs):
    inputs, freqs = _points(inputs, freqs, 3)
    if len(np.unique(inputs)) != len(inputs):
        raise ValueError("inputs repeat")
    order = np.argsort(inputs)
    x, f = inputs[order], freqs[order]

    span = f[-1] - f[0]
    if span == 0:
        raise ValueError("first and last frequencies are equal")
    line = f[0] + span * (x - x[0]) / (x[-1] - x[0])
    return 100.0 * np.max(np.abs(f - line)) / abs(span)


def transconductance_reff(vid, iout):
    vid, iout = _points(vid, iout, 2)
    if len(np.unique(vid)) < 2:
        raise ValueError("need at least 2 distinct input voltages")
    dv = vid - vid.mean()
    slope = np.sum(dv * (iout - iout.mean())) / np.sum(dv * dv)
    if slope == 0:
        raise ValueError("output current does not change with input")
    return 2.0 / slope


def largest(pairs, count):
    if not pairs:
        raise ValueError("no values to rank")
    if count < 1:
        raise ValueError(f"count {count} must be at least 1")
    for name, value in pairs:
        _finite(value, name)
    return sorted(pairs, key=lambda pair: pair[1], reverse=True)[:count]


def code_steps_pct(codes, freqs):
    """Step from each code to the next in percent of the lower code's frequency, codes in rising order."""
    codes, freqs = _points(codes, freqs, 2)
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    if len(np.unique(codes)) != len(codes):
        raise ValueError("codes repeat")
    order = np.argsort(codes)
    codes, freqs = codes[order], freqs[order]
    if np.any(np.diff(codes) != 1):
        raise ValueError("codes must follow one another without a gap")
    if np.any(freqs <= 0):
        raise ValueError("frequencies must be positive")
    return 100.0 * np.diff(freqs) / freqs[:-1]
