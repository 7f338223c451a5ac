import dataclasses

from tools import bench, loop, wave

# the lightest and the heaviest ring current, and mid-code at zero input
LOADS = ((0, -bench.FULL_SCALE), (16, 0.0), (31, bench.FULL_SCALE))

setup = bench.Setup.from_environment()

# the loop opens at the gate of the pair device that reads the divider, where the gate draws no current, so the
# divider's source impedance sees no load
text = setup.netlist.read_text()
block = bench.subcircuit(text, "fdsm_reg")
netlist = setup.folder / "opened.spice"
netlist.write_text(text.replace(block, loop.opened(block, "XM1", "FB", "FBG")))
setup = dataclasses.replace(setup, netlist=netlist)

worst = None
for code, vid in LOADS:
    name = f"loop_code{code:02d}"
    data = setup.folder / f"{name}.txt"
    # the ring has no stable operating point of its own, so the operating point holds every stage at its switching
    # level, where it draws its starve current from VR
    body = f""".control
op
print v(xdut.vr) > {name}_vr.txt
ac dec 40 1 1g
let t = -v(xdut.xreg.fb) / v(xdut.xreg.fbg)
let gain_db = db(t)
let phase_deg = 180 / pi * cph(t)
set wr_singlescale
set wr_vecnames
wrdata {data.name} gain_db phase_deg
.endc"""
    bench.run(setup, name, bench.deck(setup, name, code=code, temp=setup.temp, vid=vid, body=body))
    trace = wave.read_wrdata(data)
    unity, margin, low = loop.margins(trace["frequency"], trace["gain_db"], trace["phase_deg"])
    rail = wave.read_values(setup.folder / f"{name}_vr.txt")["v(xdut.vr)"]
    print(f"point: code {code}, {vid:+.1f} V: VR {rail:.4f} V, loop gain {low:.1f} dB, unity {unity / 1e6:.3f} MHz, "
          f"phase margin {margin:.1f} degrees")
    worst = margin if worst is None else min(worst, margin)

bench.say("phase_margin_deg", worst)
