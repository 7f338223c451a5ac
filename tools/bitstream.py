import numpy as np

from tools.wave import crossings, sample


def bits(time, volts, clock_time, clock_volts, level, edge="fall"):
    instants = crossings(clock_time, clock_volts, level, edge)
    if len(instants) == 0:
        raise ValueError(f"clock has no {edge} edge through {level} V")
    return (sample(time, volts, instants) > level).astype(int)


def density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("bitstream is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bitstream holds values other than 0 and 1")
    return float(bits.mean())


def ring_frequency(density, clock_hz):
    if not 0.0 <= density <= 1.0:
        raise ValueError(f"density {density} outside [0, 1]")
    if not clock_hz > 0:
        raise ValueError(f"clock frequency {clock_hz} must be positive")
    return density * clock_hz / 2
