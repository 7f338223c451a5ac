from tools import bench, noise, wave

CODE = 12
STAGES = 5
STEP = 0.01
STAGE_NETLIST = bench.ROOT / "build" / "netlist" / "fdsm_vco.spice"

setup = bench.Setup.from_environment()
ratio = (45 + CODE) / 114

# transconductor slope into the VCO, and the transconductor's own noise as the noise bench takes it
core = f"""* transconductor into the VCO through an ammeter
vsid sid 0 dc 0
esinp sinp_drive 0 value={{{bench.COMMON_MODE} + v(sid)/2}}
rsinp sinp_drive sinp 1k
esinn sinn_drive 0 value={{{bench.COMMON_MODE} - v(sid)/2}}
rsinn sinn_drive sinn 1k
isbias sbias 0 dc {setup.ibias}
rsbias sbias 0 10meg
xgms vdda 0 sinp sinn sbias sisum fdsm_gm
vsum sisum siin 0
xvcos vdda 0 siin trim4 trim3 trim2 trim1 trim0 sring fdsm_vco

.control
dc vsid -{STEP} {STEP} {STEP}
let slope_siemens = (i(vsum)[2] - i(vsum)[0]) / {2 * STEP}
let isum_amps = i(vsum)[1]
* ngspice numbers its plots unevenly, so each value is taken while its own plot is current
noise v(xdut.xvco.x2.vbn, xdut.xvco.idac) vinp dec 20 20 19k 1
let slope_siemens = dc1.slope_siemens
let isum_amps = dc1.isum_amps
let vn_gm_volts = inoise_total
print slope_siemens isum_amps vn_gm_volts > ringnoise_core.txt
.endc"""
bench.run(setup, "ringnoise_core", bench.deck(setup, "ringnoise_core", code=CODE, temp=setup.temp, ac=True, body=core))
values = wave.read_values(setup.folder / "ringnoise_core.txt")
ring_amps = ratio * values["isum_amps"]
ring_slope = ratio * values["slope_siemens"]

# lone starve devices of one stage at the ring current, each with its switch on
stage = noise.rename(noise.subcircuit(STAGE_NETLIST.read_text(), "fdsm_stage"), "lone_stage")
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
bench.say("vn_gm_uvrms", values["vn_gm_volts"] * 1e6)
bench.say("vn_ring_uvrms", vn_ring * 1e6)
bench.say("vn_total_uvrms", noise.power_sum(values["vn_gm_volts"], vn_ring) * 1e6)
