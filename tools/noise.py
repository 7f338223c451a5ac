import math


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} is {value}, not a positive finite number")
    return value


def starve_input_noise(pmos_amps, nmos_amps, stages, slope):
    """Input-referred noise of a ring's starve devices: each of the 2 x stages devices sets one edge of the period."""
    pmos_amps = _positive(pmos_amps, "pmos_amps")
    nmos_amps = _positive(nmos_amps, "nmos_amps")
    slope = _positive(slope, "slope")
    if int(stages) != stages or stages < 1:
        raise ValueError(f"stages {stages} must be a whole number of at least 1")

    # uncorrelated devices, each weighted by its share of the period
    share = 1.0 / (2 * stages)
    ring_amps = share * math.sqrt(stages * (pmos_amps ** 2 + nmos_amps ** 2))
    return ring_amps / slope


def power_sum(*volts):
    if not volts:
        raise ValueError("no noise levels to sum")
    return math.sqrt(sum(_positive(value, "noise level") ** 2 for value in volts))


def subcircuit(text, name):
    """The .subckt block of one subcircuit, from its header line to its .ends line."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == name.lower()]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of subcircuit {name}, need exactly 1")
    for index in range(start[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            raise ValueError(f"subcircuit {name} holds another .subckt before its .ends")
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[start[0]:index + 1])
    raise ValueError(f"subcircuit {name} has no .ends")


def rename(block, name):
    words = block.splitlines()
    header = words[0].split()
    header[1] = name
    footer = ".ends " + name
    return "\n".join([" ".join(header)] + words[1:-1] + [footer])
