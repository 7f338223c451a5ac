import dataclasses
import math

from tools import bench

NOMINAL = 1.8
LOW = 1.71
HIGH = 1.89

# parts of the split core by the supply node that feeds each, in the order of the core's added pins
PARTS = {"gm": "vdda_gm", "dac": "vdda_dac", "ring": "vdda_ring"}
LABELS = {"gm": "transconductor", "dac": "DAC", "ring": "ring's regulator"}
ISUM = "i(v.xdut.visum)"
IDAC = "i(v.xdut.xvco.vidac)"
TRIM_PINS = "TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]"

# the split core at 1.80 V gave the plain schematic core's frequency to within 1e-9 of it, and a larger difference
# means that the rewiring changed the circuit
AGREEMENT_PCT = 0.01


def shift_pct(frequency, reference):
    """Shift of a frequency from the reference, in per cent of the reference."""
    for value in (frequency, reference):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise ValueError(f"frequency {value!r} must be a positive finite number")
    return 100 * (frequency / reference - 1)


def split_vco(block):
    """fdsm_vco with IDAC through a 0 V source into the DAC."""
    ring = {"X2": ("VR VSS IDAC OUT", "VR VSS RING_BIAS OUT")}
    return bench.rewired(block, [], ring, ["vidac RING_BIAS IDAC dc 0"])


def split_core():
    """fdsm_core with the transconductor, the DAC and the ring's regulator on supply pins of their own after Y, and ISUM
    through a 0 V source into the VCO."""
    pins = [node.upper() for node in PARTS.values()]
    blocks = {"xgm": ("VDDA VSS INP INN IBIAS ISUM", "VDDA_GM VSS INP INN IBIAS GM_OUT"),
              "xvco": (f"VDDA VSS ISUM {TRIM_PINS} RING VR", f"VDDA_DAC VSS ISUM {TRIM_PINS} RING VR"),
              "xreg": ("VDDA VSS IBIAS VR", "VDDA_RING VSS IBIAS VR")}
    return bench.rewired(bench.subcircuit(bench.CORE.read_text(), "fdsm_core"), pins, blocks,
                         ["", "* ISUM monitor", "visum GM_OUT ISUM dc 0"])


def split_setup(setup):
    """The setup on the schematics of fdsm_gm and fdsm_vco, the same with the split VCO, and the split core's file."""
    schematic = bench.with_schematic(setup, "fdsm_vco", setup.folder / "split_vco.spice")
    schematic = bench.with_schematic(schematic, "fdsm_gm", setup.folder / "split_schematic.spice")

    text = schematic.netlist.read_text()
    vco = bench.subcircuit(text, "fdsm_vco")
    netlist = setup.folder / "split_cells.spice"
    netlist.write_text(text.replace(vco, split_vco(vco)))
    core = setup.folder / "split_core.spice"
    core.write_text(split_core() + "\n")
    return dataclasses.replace(schematic, netlist=netlist), schematic, core


def supply_split(setup, code, guess):
    """Ring frequency, ISUM and IDAC with the supplies of the transconductor, the DAC and the ring moved one at a time
    and together, and each part's share of the shift."""
    split, schematic, core = split_setup(setup)

    plain = bench.ring_frequency(schematic, "split_plain", guess=guess, code=code, temp=bench.TRIM_TEMP, vdd=NOMINAL)
    print(f"point: schematic core at {NOMINAL:.2f} V gives {plain / 1e6:.4f} MHz", flush=True)

    def point(name, label, vdd=NOMINAL, moved=(), volts=NOMINAL, shunt=True):
        supplies = {node: volts if part in moved else NOMINAL for part, node in PARTS.items()}
        frequency, currents = bench.ring_averages(split, f"split_{name}", (ISUM, IDAC), guess=guess, code=code,
                                                  temp=bench.TRIM_TEMP, vdd=vdd, shunt=shunt, supplies=supplies,
                                                  core=core)
        isum, idac = currents[ISUM], currents[IDAC]

        # a 0 V source turned the other way or on the wrong node reads a current of the wrong sign
        if not (isum > 0 and idac > 0):
            raise RuntimeError(f"{name}: ISUM {isum} A and IDAC {idac} A must both flow into the VCO")
        print(f"point: {label} gives {frequency / 1e6:.4f} MHz, ISUM {isum * 1e6:.4f} uA, IDAC {idac * 1e6:.4f} uA",
              flush=True)
        return frequency

    # the separate pins and the 0 V sources must leave the circuit as it was
    base = point("nominal", f"split core at {NOMINAL:.2f} V")
    if abs(shift_pct(base, plain)) > AGREEMENT_PCT:
        raise RuntimeError(f"split core at {base} Hz against {plain} Hz for the plain schematic core")

    # supplies moved with the shunt
    shares = {}
    for volts in (LOW, HIGH):
        for part in PARTS:
            moved = point(f"{part}_{volts:.2f}", f"{LABELS[part]} at {volts:.2f} V", moved=(part,), volts=volts)
            shares[part, volts] = shift_pct(moved, base)
        together = point(f"parts_{volts:.2f}", f"transconductor, DAC and ring at {volts:.2f} V", moved=tuple(PARTS),
                         volts=volts)
        shares["parts", volts] = shift_pct(together, base)
        whole = point(f"core_{volts:.2f}", f"every supply at {volts:.2f} V", vdd=volts, moved=tuple(PARTS),
                      volts=volts)
        shares["core", volts] = shift_pct(whole, base)

    # the transconductor moved without the shunt, which draws more current as the transconductor's supply lifts IBIAS
    unshunted = point("unshunted", f"split core at {NOMINAL:.2f} V without the shunt", shunt=False)
    for volts in (LOW, HIGH):
        moved = point(f"unshunted_gm_{volts:.2f}", f"transconductor at {volts:.2f} V without the shunt", moved=("gm",),
                      volts=volts, shunt=False)
        shares["shunt", volts] = shares["gm", volts] - shift_pct(moved, unshunted)

    for volts in (LOW, HIGH):
        tag = f"{round(volts * 100)}"
        for part in PARTS:
            bench.say(f"{part}_{tag}_pct", shares[part, volts])
        bench.say(f"sum_{tag}_pct", sum(shares[part, volts] for part in PARTS))
        for name in ("parts", "core", "shunt"):
            bench.say(f"{name}_{tag}_pct", shares[name, volts])


def main():
    setup = bench.Setup.from_environment()
    split = bench.whole_setting("split", 0, 0, 1)
    centre = bench.centre_trim(setup, vdd=NOMINAL)
    code = centre.code
    bench.say("code", code)

    guess = bench.GUESS_MARGIN * centre.frequency
    frequencies = {vdd: bench.ring_frequency(setup, f"supply_{vdd:.2f}", guess=guess, code=code, temp=bench.TRIM_TEMP,
                                             vdd=vdd)
                   for vdd in (LOW, NOMINAL, HIGH)}
    for vdd, frequency in frequencies.items():
        print(f"point: {vdd:.2f} V gives {frequency / 1e6:.4f} MHz")
    shift = max(abs(frequency / frequencies[NOMINAL] - 1) for frequency in frequencies.values())
    bench.say("fc_shift_pct", 100 * shift)

    if split:
        supply_split(setup, code, guess)


if __name__ == "__main__":
    main()
