import math

from tools import wave


def read_show(path):
    """Parameters of one device from ngspice's 'show DEVICE : PARAM ...' written to a file."""
    lines = wave.read_tokens(path)

    # the first line names the model family
    devices = []
    values = {}
    for number, tokens in enumerate(lines[1:], start=2):
        name = tokens[0].lower()
        if name == "device":
            devices.extend(tokens[1:])
            continue
        if name == "model":
            continue
        if len(tokens) != 2:
            raise ValueError(f"{path} line {number}: {len(tokens) - 1} values, need one device's")
        try:
            value = float(tokens[1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: {tokens[1]!r} is not a finite number")
        if name in values:
            raise ValueError(f"{path} line {number} repeats {name}")
        values[name] = value
    if len(devices) != 1:
        raise ValueError(f"{path} shows {len(devices)} devices, need 1")
    return values


def headroom_mv(values):
    """Vds - Vdsat in mV, by magnitude, so that PMOS and NMOS read alike."""
    missing = [name for name in ("vds", "vdsat") if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the operating point")
    return 1000.0 * (abs(values["vds"]) - abs(values["vdsat"]))
