import dataclasses
import math

from tools import bench, curve, noise

BLOCK = "xdut.xgm."


def loaded(setup):
    """The setup with the drawn transconductor and VCO, the schematics that load the ring and the kit's cells in one
    netlist."""
    # the buffer, the quantizer and the regulator stay schematics, so the bench includes them itself
    parts = [setup.netlist.read_text()] + [path.read_text() for path in bench.ring_loads(setup.folder)]
    parts.append(f'.include "{bench.standard_cells()}"')
    text = "\n".join(parts) + "\n"

    # every block exactly once
    for cell in ("fdsm_gm", "fdsm_vco") + bench.RING_LOADS:
        bench.subcircuit(text, cell)
    target = setup.folder / "loaded.spice"
    target.write_text(text)
    return dataclasses.replace(setup, netlist=target)


def main():
    setup = loaded(bench.Setup.from_environment())
    trim = bench.centre_trim(setup)
    bench.say("code", trim.code)
    total, values = bench.input_noise(setup, "noise", trim.code)

    devices = noise.device_totals(values)
    for instance, volts in curve.largest(list(noise.block_devices(devices, BLOCK).items()), 10):
        print(f"contributor: {instance} {volts * 1e6:.2f} uVrms")
    every = math.sqrt(sum(volts ** 2 for volts in devices.values()))
    print(f"point: all devices {every * 1e6:.2f} uVrms, core input total {total * 1e6:.2f} uVrms at code {trim.code}")
    bench.say("vn_uvrms", noise.block_noise(devices, BLOCK) * 1e6)


if __name__ == "__main__":
    main()
