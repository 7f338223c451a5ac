from tools import bench, oppoint, wave

CODE = 31

# device, its model card, and the group it is judged in
DEVICES = [
    ("gm tail 1", "xdut.xgm.xmt1[0]", "nfet_01v8", "headroom_mv"),
    ("gm tail 2", "xdut.xgm.xmt2[0]", "nfet_01v8", "headroom_mv"),
    ("gm pair 1", "xdut.xgm.xm1[0]", "nfet_01v8", "headroom_mv"),
    ("gm pair 2", "xdut.xgm.xm2[0]", "nfet_01v8", "headroom_mv"),
    ("IB unit", "xdut.xgm.xmb1[0]", "pfet_01v8_lvt", "headroom_mv"),
    ("Id1 copy", "xdut.xgm.xmc1[0]", "pfet_01v8_lvt", "headroom_mv"),
    ("Id2 copy", "xdut.xgm.xmc2[0]", "pfet_01v8_lvt", "headroom_mv"),
    ("Id2 mirror out", "xdut.xgm.xmm2[0]", "nfet_01v8", "headroom_mv"),
    ("Vbn copy", "xdut.xvco.x2.xmpq", "pfet_01v8_lvt", "headroom_mv"),
    ("DAC base", "xdut.xvco.x1.xmbase[0]", "nfet_01v8", "dac_headroom_mv"),
    ("DAC copy", "xdut.xvco.x1.xmcopy[0]", "nfet_01v8", "dac_headroom_mv"),
    ("DAC turnaround", "xdut.xvco.x1.xmpg2", "pfet_01v8_lvt", "dac_headroom_mv"),
    ("DAC 16-unit group", "xdut.xvco.x1.xmg4[0]", "nfet_01v8", "dac_headroom_mv"),
    ("VR tail copy", "xdut.xreg.xmtb[0]", "pfet_01v8_lvt", "headroom_mv"),
    ("VR amplifier tail", "xdut.xreg.xmtt", "nfet_01v8", "headroom_mv"),
    ("VR amplifier pair", "xdut.xreg.xm1", "nfet_01v8_lvt", "headroom_mv"),
    # with high resistors at 1.71 V the rail's set point lies above the supply: VR then sits in dropout just under
    # VDDA, where the reference copy and the amplifier's output device leave saturation by design, so their margin is
    # printed apart from the rows
    ("VR reference copy", "xdut.xreg.xmr[0]", "pfet_01v8_lvt", "regulator_headroom_mv"),
    ("VR amplifier output", "xdut.xreg.xm2", "nfet_01v8_lvt", "regulator_headroom_mv"),
]

setup = bench.Setup.from_environment()

# an operating point needs no wiring capacitance, and drawn blocks keep their devices' names only in their schematics
setup = bench.with_schematic(setup, "fdsm_vco", setup.folder / "headroom_vco.spice")
setup = bench.with_schematic(setup, "fdsm_gm", setup.folder / "headroom_cells.spice")

worst = {}
for side, vinp, vinn in (("minus", 0.85, 1.15), ("plus", 1.15, 0.85)):
    shows = "\n".join(f"show m.{path}.msky130_fd_pr__{model} : vds vdsat > headroom_{side}_{index:02d}.txt"
                      for index, (_, path, model, _) in enumerate(DEVICES))
    body = f""".control
op
{shows}
let ibias_volts = v(ibias)
print ibias_volts > headroom_{side}_ibias.txt
.endc"""
    bench.run(setup, f"headroom_{side}", bench.deck(setup, f"headroom_{side}", code=CODE, temp=setup.temp, vinp=vinp,
                                                    vinn=vinn, body=body))
    sign = "-" if side == "minus" else "+"
    for index, (label, _, _, figure) in enumerate(DEVICES):
        margin = oppoint.headroom_mv(oppoint.read_show(setup.folder / f"headroom_{side}_{index:02d}.txt"))
        print(f"point: {label} at {sign}FS keeps {margin:.1f} mV")
        worst[figure] = min(worst.get(figure, margin), margin)
    pin = wave.read_values(setup.folder / f"headroom_{side}_ibias.txt")["ibias_volts"]
    print(f"point: IBIAS pin at {sign}FS sits at {pin * 1e3:.1f} mV")
    worst["ibias_pin_mv"] = min(worst.get("ibias_pin_mv", pin * 1e3), pin * 1e3)

for figure, margin in worst.items():
    bench.say(figure, margin)
