import math
import numbers
from dataclasses import dataclass

# the trim DAC gives the ring (DAC_BASE + code) / DAC_REFERENCE of its input current, which predicts the code of the
# target from one trial
DAC_BASE = 42
DAC_REFERENCE = 105
# predicted trials that may fail to close the bracket before the search halves it instead
PREDICTED_TRIALS = 4


@dataclass
class Trim:
    code: int
    frequency: float
    trials: list


def predict(seen, target, lower, upper, offset):
    """Code, as a real number, at which the frequency reaches the target.

    From the two measured codes that bound the target, or the nearest two, by a straight line; from one code by the
    DAC law f proportional to (offset + code).
    """
    if len(seen) == 1:
        (code, f), = seen.items()
        return (offset + code) * target / f - offset if f > 0 else None
    if lower in seen and upper in seen:
        pair = (lower, upper)
    else:
        pair = sorted(seen, key=lambda code: (abs(seen[code] - target), code))[:2]
    (c0, f0), (c1, f1) = sorted((code, seen[code]) for code in pair)
    if f1 <= f0:
        return None
    return c0 + (target - f0) * (c1 - c0) / (f1 - f0)


def search(measure, target, bits=5, first=None, offset=DAC_BASE):
    """Trim code whose frequency is nearest the target, of the highest code below it and the one above.

    The result is that of a binary search on a rising table: the highest code measured below the target (or code 0)
    is compared with the next code, which the search has always measured unless it is the top code. The trials are
    predicted from the DAC law and then by straight lines between measured codes, so a near-linear table costs about
    three runs; a prediction that does not close the bracket within PREDICTED_TRIALS trials gives way to halving.
    """
    if bits < 1:
        raise ValueError("bits must be at least 1")
    if not math.isfinite(target):
        raise ValueError(f"target {target} must be finite")
    top = (1 << bits) - 1
    first = 1 << (bits - 1) if first is None else first
    if not 0 <= first <= top:
        raise ValueError(f"first code {first} outside 0 to {top}")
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

    # bracket: below is the highest code measured under the target, above the lowest measured at or over it
    below, above = -1, top + 1
    code = first
    while above - below > 1:
        if run(code) < target:
            below = code
        else:
            above = code
        if above - below <= 1:
            break
        guess = predict(seen, target, below, above, offset) if len(trials) <= PREDICTED_TRIALS else None
        if guess is None or not math.isfinite(guess):
            code = (below + above) // 2
        else:
            code = min(max(math.floor(guess), below + 1), above - 1)

    # nearer of code and code + 1
    code = max(below, 0)
    f = run(code)
    if code < top:
        higher = run(code + 1)
        if abs(higher - target) < abs(f - target):
            code, f = code + 1, higher
    return Trim(code, f, trials)
