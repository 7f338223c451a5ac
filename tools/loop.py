import math

import numpy as np


def margins(frequency, gain_db, phase_deg):
    """Unity-gain frequency, phase margin and low-frequency gain of a loop gain T given in dB and degrees.

    T is taken with the feedback's own inversion removed, so a stable loop starts near 0 degrees and the margin is
    180 degrees plus T's phase where its gain first falls through 0 dB. The phase must be unwrapped.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if not (len(frequency) == len(gain_db) == len(phase_deg)) or len(frequency) < 2:
        raise ValueError("need at least two points of frequency, gain and phase alike")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db)) and np.all(np.isfinite(phase_deg))):
        raise ValueError("a point is not a finite number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if gain_db[0] <= 0:
        raise ValueError(f"the loop gain starts at {gain_db[0]:.1f} dB, so it has no unity-gain frequency")
    if abs(phase_deg[0]) > 45:
        raise ValueError(f"the loop gain starts at {phase_deg[0]:.0f} degrees: the feedback is not negative there")

    below = np.nonzero(gain_db <= 0)[0]
    if not len(below):
        raise ValueError("the loop gain stays above 0 dB up to the last frequency")
    last = below[0]
    first = last - 1
    # straight line in log frequency between the points either side
    share = gain_db[first] / (gain_db[first] - gain_db[last])
    span = math.log10(frequency[last]) - math.log10(frequency[first])
    unity = 10 ** (math.log10(frequency[first]) + share * span)
    phase = phase_deg[first] + share * (phase_deg[last] - phase_deg[first])
    return unity, 180.0 + phase, float(gain_db[0])


def opened(block, instance, node, opened_node, source="vloop"):
    """The subcircuit block with the gate of one instance moved from node to opened_node and an AC source of 1 V from
    node to opened_node, which opens the loop there while keeping its DC point.

    The instance is a MOSFET of an xschem netlist, with its drain, gate, source and bulk on its first line.
    """
    lines = block.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} instances named {instance}, need exactly 1")
    words = lines[found[0]].split()
    if len(words) < 5 or words[2].lower() != node.lower():
        raise ValueError(f"the gate of {instance} is not on {node}")
    if lines[-1].split()[:1] != [".ends"] or any(line.split()[:1] == [source] for line in lines):
        raise ValueError(f"the block must end in .ends and hold no {source} yet")
    words[2] = opened_node
    lines[found[0]] = " ".join(words)
    return "\n".join(lines[:-1] + [f"{source} {opened_node} {node} dc 0 ac 1", lines[-1]])
