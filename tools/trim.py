import math
import numbers
from dataclasses import dataclass


@dataclass
class Trim:
    code: int
    frequency: float
    trials: list


def search(measure, target, bits=5):
    if bits < 1:
        raise ValueError("bits must be at least 1")
    if not math.isfinite(target):
        raise ValueError(f"target {target} must be finite")
    seen = {}
    trials = []

    def run(code):
        if code not in seen:
            f = measure(code)
            if not isinstance(f, numbers.Real) or isinstance(f, bool) or not math.isfinite(f):
                raise ValueError(f"code {code} measured {f!r}, not a finite frequency")
            seen[code] = float(f)
            trials.append((code, float(f)))
        return seen[code]

    # binary search
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if run(trial) < target:
            code = trial

    # nearer of code and code + 1
    f = run(code)
    if code < (1 << bits) - 1:
        above = run(code + 1)
        if abs(above - target) < abs(f - target):
            code, f = code + 1, above
    return Trim(code, f, trials)
