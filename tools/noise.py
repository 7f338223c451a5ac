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


def device_totals(values):
    """Input-referred noise of each instance from ngspice's integrated noise vectors, its parts summed in power.

    A transistor's total is inoise_total.m.<path>.<model card>; a resistor's parts are inoise_total_r.<path>.<part>.
    """
    power = {}
    for name, volts in values.items():
        parts = name.lower().split(".")
        if parts[:2] == ["inoise_total", "m"] and len(parts) > 3 and parts[-1].startswith("msky130"):
            instance = ".".join(parts[2:-1])
        elif parts[0] == "inoise_total_r" and len(parts) > 2 and not parts[-1].endswith(("_thermal", "_1overf")):
            instance = ".".join(parts[1:-1])
        else:
            continue
        power[instance] = power.get(instance, 0.0) + float(volts) ** 2
    if not power:
        raise ValueError("no device noise among the vectors")
    return {instance: math.sqrt(total) for instance, total in power.items()}


def block_devices(devices, prefix):
    """The devices whose instance path lies under the block's path, such as xdut.xgm, matched part by part."""
    block = [part for part in prefix.lower().split(".") if part]
    if not block:
        raise ValueError(f"block path {prefix!r} is empty")
    members = {instance: volts for instance, volts in devices.items()
               if instance.lower().split(".")[:len(block)] == block and len(instance.split(".")) > len(block)}
    if not members:
        raise ValueError(f"no device under {prefix} among {len(devices)} devices")
    return members


def block_noise(devices, prefix):
    """Input-referred noise of one block: its devices' totals summed in power."""
    members = block_devices(devices, prefix)
    for instance, volts in members.items():
        if not isinstance(volts, (int, float)) or not math.isfinite(volts) or volts < 0:
            raise ValueError(f"noise of {instance} is {volts!r}")
    return math.sqrt(sum(volts ** 2 for volts in members.values()))


def power_sum(*volts):
    if not volts:
        raise ValueError("no noise levels to sum")
    return math.sqrt(sum(_positive(value, "noise level") ** 2 for value in volts))


BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VACUUM_PERMITTIVITY = 8.8541878128e-12

# nfet_01v8 flicker parameters of the kit's continuous model cards, every corner alike
NOIA = 2.5e42
TOXE = 4.148e-9
EPSROX = 3.9
LINTNOI = -1e-7


def flicker_linear(drain_amps, overdrive, gate_farads, length, temp_c, noia=NOIA, toxe=TOXE, lintnoi=LINTNOI):
    """Drain flicker density at 1 Hz of a device deep in the linear region, from BSIM4's FNOIMOD = 1 with NOIA alone.

    At a small Vds the trap term reduces to q kT NOIA Id^2 L^2 / (1e10 Lnoi^2 Cgg (Vgsteff + 2 vt) (N0 + N*)),
    with the gate capacitance Cgg standing in for Coxeff W L, the charge that sets the current.
    """
    drain_amps = _positive(drain_amps, "drain_amps")
    overdrive = _positive(overdrive, "overdrive")
    gate_farads = _positive(gate_farads, "gate_farads")
    length = _positive(length, "length")
    try:
        kelvin = float(temp_c) + 273.15
    except (TypeError, ValueError):
        raise ValueError(f"temperature is {temp_c!r}, not a number") from None
    kelvin = _positive(kelvin, "temperature in kelvin")
    if overdrive < 0.2:
        raise ValueError(f"overdrive {overdrive} V is not strong inversion")

    thermal = BOLTZMANN * kelvin
    coxe = EPSROX * VACUUM_PERMITTIVITY / _positive(toxe, "toxe")
    carriers = coxe * overdrive / CHARGE
    nstar = thermal * coxe / CHARGE ** 2
    noise_length = length - 2 * lintnoi
    return (CHARGE * thermal * _positive(noia, "noia") * drain_amps ** 2 * length ** 2
            / (1e10 * noise_length ** 2 * gate_farads * (overdrive + 2 * thermal / CHARGE) * (carriers + nstar)))


def rail_input_noise(rail_volts, rail_slope, input_slope):
    """Noise on a supply rail referred to the input through the ring's sensitivity to that rail (Hz per volt) over
    its sensitivity to the input (Hz per volt)."""
    rail_volts = float(rail_volts)
    if not math.isfinite(rail_volts) or rail_volts < 0:
        raise ValueError(f"rail noise {rail_volts} must be a finite number of at least 0")
    for value, name in ((rail_slope, "rail_slope"), (input_slope, "input_slope")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is {value!r}, not a finite number")
    if input_slope == 0:
        raise ValueError("the ring does not follow the input")
    return rail_volts * abs(rail_slope / input_slope)
