from tools import bench, noise, wave

CODE = 12
STAGES = 5
STEP = 0.01
STAGE_NETLIST = bench.ROOT / "build" / "netlist" / "fdsm_vco.spice"

setup = bench.Setup.from_environment()
ratio = (45 + CODE) / 114

# transconductor slope into the VCO at code 12, read through an ammeter
trims = "\n".join(f"vtrim{bit} trim{bit} 0 dc {level}" for bit, level in zip((4, 3, 2, 1, 0), bench.trim_levels(CODE, setup.vdd)))
slope = f"""* transconductor slope into the VCO
.include "{setup.header}"
.include "{setup.netlist}"
.temp {setup.temp}

vdda vdda 0 dc {setup.vdd}
vid vid 0 dc 0
einp inp_drive 0 value={{{bench.COMMON_MODE} + v(vid)/2}}
rinp inp_drive inp 1k
einn inn_drive 0 value={{{bench.COMMON_MODE} - v(vid)/2}}
rinn inn_drive inn 1k
iibias ibias 0 dc {setup.ibias}
ribias ibias 0 10meg
{trims}
xgm vdda 0 inp inn ibias isum fdsm_gm
vsum isum iin 0
xvco vdda 0 iin trim4 trim3 trim2 trim1 trim0 ring fdsm_vco

.control
dc vid -{STEP} {STEP} {STEP}
let slope_siemens = (i(vsum)[2] - i(vsum)[0]) / {2 * STEP}
let isum_amps = i(vsum)[1]
print slope_siemens isum_amps > ringnoise_slope.txt
.endc
.end
"""
bench.run(setup, "ringnoise_slope", slope)
values = wave.read_values(setup.folder / "ringnoise_slope.txt")
ring_amps = ratio * values["isum_amps"]
ring_slope = ratio * values["slope_siemens"]

# the transconductor's own noise, as the noise bench takes it
vn_gm, _ = bench.input_noise(setup, "ringnoise_core", CODE)

# lone starve devices of one stage at the ring current, each with its switch on
stage = bench.rename(bench.subcircuit(STAGE_NETLIST.read_text(), "fdsm_stage"), "lone_stage")
lone = f"""* lone starve devices at the ring current
.include "{setup.header}"
.temp {setup.temp}
{stage}

vdda vdda 0 dc {setup.vdd}
vmid mid 0 dc {setup.vdd / 2}
vbp bp 0 dc 0 ac 1
xpmos vdda 0 0 yp bp 0 lone_stage
vyp yp mid 0
hp outp 0 vyp 1
vbn bn 0 dc 0 ac 1
xnmos vdda 0 vdda yn vdda bn lone_stage
vyn mid yn 0
hn outn 0 vyn 1

.control
dc vbp 0 {setup.vdd} 0.002
meas dc vbp_volts when i(vyp)={ring_amps:.6e}
print vbp_volts > ringnoise_vbp.txt
alter vbp dc = $&vbp_volts
dc vbn 0 {setup.vdd} 0.002
meas dc vbn_volts when i(vyn)={ring_amps:.6e}
print vbn_volts > ringnoise_vbn.txt
alter vbn dc = $&vbn_volts
noise v(outp) vbp dec 20 20 19k 1
let pmos_amps = onoise_total
print pmos_amps > ringnoise_pmos.txt
noise v(outn) vbn dec 20 20 19k 1
let nmos_amps = onoise_total
print nmos_amps > ringnoise_nmos.txt
.endc
.end
"""
bench.run(setup, "ringnoise_lone", lone)
devices = {}
for part in ("vbp", "vbn", "pmos", "nmos"):
    devices.update(wave.read_values(setup.folder / f"ringnoise_{part}.txt"))

print(f"point: ring current {ring_amps * 1e6:.3f} uA at code {CODE}, slope {ring_slope * 1e6:.3f} uA/V")
print(f"point: starve noise pmos {devices['pmos_amps'] * 1e9:.3f} nArms at Vbp {devices['vbp_volts']:.3f} V, "
      f"nmos {devices['nmos_amps'] * 1e9:.3f} nArms at Vbn {devices['vbn_volts']:.3f} V")
vn_ring = noise.starve_input_noise(devices["pmos_amps"], devices["nmos_amps"], STAGES, ring_slope)
bench.say("vn_gm_uvrms", vn_gm * 1e6)
bench.say("vn_ring_uvrms", vn_ring * 1e6)
bench.say("vn_total_uvrms", noise.power_sum(vn_gm, vn_ring) * 1e6)
