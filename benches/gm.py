import dataclasses
import math
import os
from pathlib import Path

from tools import bench, curve, noise

# the buffer and the quantizer that load the ring stay schematics, so the bench includes them itself
LOADS = ["fdsm_buf", "fdsm_quant"]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
BLOCK = "xdut.xgm."


def loaded(setup):
    """The setup with the drawn transconductor and VCO, the schematics that load the ring and the kit's cells in one
    netlist."""
    if not CELLS.exists():
        raise ValueError(f"{CELLS} does not exist")
    parts = [setup.netlist.read_text()]
    for cell in LOADS:
        schematic = bench.live_subcircuit(bench.ROOT / "build" / "netlist" / f"{cell}.spice", setup.folder / f"{cell}.part")
        parts.append(schematic.read_text())
    parts.append(f'.include "{CELLS}"')
    text = "\n".join(parts) + "\n"

    # every block exactly once
    for cell in ["fdsm_gm", "fdsm_vco"] + LOADS:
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
