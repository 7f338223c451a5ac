import numpy as np

from tools.wave import crossings, sample


def bits(time, volts, clock_time, clock_volts, level, edge="fall"):
    instants = crossings(clock_time, clock_volts, level, edge)
    if len(instants) == 0:
        raise ValueError(f"clock has no {edge} edge through {level} V")
    return (sample(time, volts, instants) > level).astype(int)


def _stream(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bitstream is empty or not one-dimensional")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bitstream holds values other than 0 and 1")
    return bits


def density(bits):
    return float(_stream(bits).mean())


def count_slope(bits):
    """Ring changes per clock: the slope of the running count of Y against the clock, fitted by least squares.

    A plain density loses up to one change at each end of the record. The fit also reads the fraction of a change
    that the pattern of ones shows, which is least near fs/4, where the ones alternate with the zeros.
    """
    bits = _stream(bits)
    if bits.size < 2:
        raise ValueError("a count slope needs at least 2 clocks")
    count = np.concatenate([[0], np.cumsum(bits)])
    clocks = np.arange(count.size, dtype=float)
    clocks -= clocks.mean()
    return float(np.dot(clocks, count - count.mean()) / np.dot(clocks, clocks))


def ring_frequency(density, clock_hz):
    if not 0.0 <= density <= 1.0:
        raise ValueError(f"density {density} outside [0, 1]")
    if not clock_hz > 0:
        raise ValueError(f"clock frequency {clock_hz} must be positive")
    return density * clock_hz / 2


def late_edges(time, volts, clock_time, clock_volts, level, window):
    """Instants of the edges of Y that come more than window after the last rising clock edge, or before the first.

    The quantizer launches Y on the rising edge, so a later edge marks a flip-flop that resolved late, and the falling
    edge that samples Y can then miss a count.
    """
    if not window > 0:
        raise ValueError(f"window {window} must be positive")
    clock = crossings(clock_time, clock_volts, level, "rise")
    if len(clock) == 0:
        raise ValueError(f"clock has no rise edge through {level} V")
    edges = np.sort(np.concatenate([crossings(time, volts, level, "rise"), crossings(time, volts, level, "fall")]))
    last = np.searchsorted(clock, edges, side="right") - 1
    late = (last < 0) | (edges - clock[np.maximum(last, 0)] > window)
    return edges[late]
