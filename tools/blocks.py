from dataclasses import dataclass

import numpy as np

from tools import bench, model, noise, trim, wave

# a little past full scale, so that the model's noise at +-FS stays inside the curve
GM_SPAN = 0.3375
GM_STEP = 0.0125
STAGES = 5
STAGE_NETLIST = bench.ROOT / "build" / "netlist" / "fdsm_vco.spice"
# a VCO point's record is sized from this share of its guess, which scales the centre with the feed current
GUESS_SHARE = 0.8
# nine VCO points: with the ring on VDDA five moved the agreement at ss_cold from 0.089 to 0.33 % of span, more than a
# quarter of its margin (d99ca61); on the regulated rail five read at most 0.164 against 0.055 % at ff_hot
# (runs/record-curves.txt); the recorded comparison sets SIGNOFF_VCO_POINTS
VCO_POINTS = 9
# the VCO's feed currents reach this share beyond the transconductor's, so that the pin currents cover them
VCO_MARGIN = 0.02


def trim_sources(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 dc {level}" for bit, level in zip((4, 3, 2, 1, 0), bench.trim_levels(code, vdd)))


def dac_ratio(code):
    """Share of the input current that the trim DAC gives the ring, k = (DAC_BASE + code) / DAC_REFERENCE."""
    bench.trim_levels(code, 1.0)
    return (trim.DAC_BASE + code) / trim.DAC_REFERENCE


def loaded_transconductor(setup, title, code, control):
    """fdsm_gm driven by a differential source vid and loaded by fdsm_vco at the code on its regulated rail, its output
    current read by the 0 V source vsum in series with the VCO input, as the gmsweep bench reads it."""
    return f"""* {title}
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
{trim_sources(code, setup.vdd)}
xgm vdda 0 inp inn ibias isum fdsm_gm
vsum isum iin 0
xreg vdda 0 ibias vr fdsm_reg
xvco vdda 0 iin trim4 trim3 trim2 trim1 trim0 ring vr fdsm_vco

.control
{control}
.endc
.end
"""


def gm_curve(setup, name, code):
    """Transconductor output current against the differential input, loaded by fdsm_vco at the code.

    The current is read through a 0 V source in series with the VCO input, as the gmsweep bench reads it.
    """
    control = f"""set wr_singlescale
set wr_vecnames
set numdgt=12
dc vid -{GM_SPAN} {GM_SPAN + GM_STEP / 2} {GM_STEP}
wrdata {name}.txt v(vid) i(vsum)"""
    deck = loaded_transconductor(setup, "transconductor curve into the VCO", code, control)
    data = setup.folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    bench.run(setup, name, deck)
    table = wave.read_wrdata(data)
    inputs, amps = table["v(vid)"], table["i(vsum)"]
    points = round(2 * GM_SPAN / GM_STEP) + 1
    if len(inputs) != points or abs(inputs[0] + GM_SPAN) > 1e-9 or abs(inputs[-1] - GM_SPAN) > 1e-9:
        raise ValueError(f"{data} holds {len(inputs)} points from {inputs[0]} to {inputs[-1]} V, "
                         f"not {points} from -{GM_SPAN} to {GM_SPAN} V")
    return inputs, amps


def fed_core():
    """fdsm_core with the transconductor's output taken off ISUM, so that ISUM becomes a port fed from outside.

    The transconductor stays, its output held by a 0.9 V source, because its IBIAS diode biases the ring's regulator.
    """
    block = bench.subcircuit(bench.CORE.read_text(), "fdsm_core")
    lines = block.splitlines()
    header = lines[0].split()
    transconductor = [line for line in lines[1:] if line.split()[:1] and line.split()[0].lower() == "xgm"]
    if len(transconductor) != 1 or transconductor[0].split()[-2].upper() != "ISUM":
        raise ValueError(f"{bench.CORE} has no single xgm instance driving ISUM")
    words = transconductor[0].split()
    held = " ".join(words[:-2] + ["GM_HELD", words[-1]])
    kept = [held if line is transconductor[0] else line for line in lines[1:-1]]
    ports = header[2:]
    ports.insert(ports.index("VSS") + 1, "ISUM")
    return "\n".join([".subckt fdsm_core_fed " + " ".join(ports)] + kept + ["vgm_held GM_HELD VSS dc 0.9",
                                                                             ".ends fdsm_core_fed"])


def vco_point(setup, name, code, amps, guess):
    """Ring frequency at the ring node and the current measured in series with the VCO input pin, both over the
    setup's whole periods after the settle time.

    A current source from VDDA feeds the pin through a 0 V source. The VCO, its regulator, the buffer, quantizer and
    wire loads are those of fdsm_core, with the clock stopped as in the tuning bench and the inputs at common mode.
    """
    stop = bench.record_stop(setup.settle, GUESS_SHARE * guess, setup.periods)
    deck = f"""* VCO point fed from a current source
.include "{setup.header}"
.include "{setup.netlist}"
{fed_core()}
.temp {setup.temp}

vdda vdda 0 dc {setup.vdd}
vddd vddd 0 dc {setup.vdd}
ifeed vdda feed dc {amps:.9e}
vpin feed isum 0
vinp inp 0 dc {bench.COMMON_MODE}
vinn inn 0 dc {bench.COMMON_MODE}
iibias ibias 0 dc {setup.ibias}
ribias ibias 0 10meg
{trim_sources(code, setup.vdd)}
vclk clk 0 dc 0

xdut vdda vddd 0 isum inp inn ibias clk trim4 trim3 trim2 trim1 trim0 y fdsm_core_fed
xload clk y 0 0 vddd vddd y_sampled sky130_fd_sc_hd__dfxtp_1

{bench.TRANSIENT_SOLVER}
.ic v({bench.RING_NODE})=0
.save v({bench.RING_NODE}) i(vpin)
.end
"""
    trace = bench.ring_record(setup, name, stop, [f"v({bench.RING_NODE})", "i(vpin)"], deck)
    first, last = bench.ring_window(setup, trace, setup.vdd)
    return wave.average(trace["time"], trace["i(vpin)"], start=first, end=last), setup.periods / (last - first)


def vco_curve(setup, name, code, low, high, points, centre_amps, centre_hz):
    """The VCO's curve at evenly spaced feed currents from low to high, keyed to the measured pin current."""
    if not 0 < low < high or points < 2:
        raise ValueError(f"feed currents {low} to {high} A in {points} points")
    feeds = np.linspace(low, high, points)

    # each point's record is sized from the centre scaled by its feed
    measured = [vco_point(setup, f"{name}{index:02d}", code, feed, centre_hz * feed / centre_amps)
                for index, feed in enumerate(feeds)]
    curve = []
    for amps, (pin, frequency) in zip(feeds, measured):
        curve.append(model.VcoPoint(amps, pin, frequency))
        print(f"point: VCO fed {amps * 1e6:.3f} uA, {pin * 1e6:.4f} uA at its pin, {frequency / 1e6:.4f} MHz", flush=True)
    return curve


@dataclass
class RingNoise:
    ring_amps: float
    ring_slope: float
    vbp_volts: float
    vbn_volts: float
    pmos_amps: float
    nmos_amps: float
    input_volts: float


def ring_noise(setup, name, code):
    """Estimate of the ring's starve devices referred to the input, 20 Hz to 19 kHz, at the code.

    .noise of one stage's starve devices at the ring current, each weighted by its tenth of the period, is divided
    by the transconductor slope into the ring.
    """
    ratio = dac_ratio(code)

    # transconductor slope into the VCO, read through an ammeter
    step = 0.01
    control = f"""dc vid -{step} {step} {step}
let slope_siemens = (i(vsum)[2] - i(vsum)[0]) / {2 * step}
let isum_amps = i(vsum)[1]
let rail_volts = v(vr)[1]
print slope_siemens isum_amps rail_volts > {name}_slope.txt"""
    slope = loaded_transconductor(setup, "transconductor slope into the VCO", code, control)
    bench.run(setup, f"{name}_slope", slope)
    values = wave.read_values(setup.folder / f"{name}_slope.txt")
    ring_amps = ratio * values["isum_amps"]
    ring_slope = ratio * values["slope_siemens"]
    rail = values["rail_volts"]

    # lone starve devices of one stage at the ring current on the regulated rail, each with its switch on
    stage = bench.rename(bench.subcircuit(STAGE_NETLIST.read_text(), "fdsm_stage"), "lone_stage")
    lone = f"""* lone starve devices at the ring current
.include "{setup.header}"
.temp {setup.temp}
{stage}

vdda vdda 0 dc {rail}
vmid mid 0 dc {rail / 2}
vbp bp 0 dc 0 ac 1
xpmos vdda 0 0 yp bp 0 lone_stage
vyp yp mid 0
hp outp 0 vyp 1
vbn bn 0 dc 0 ac 1
xnmos vdda 0 vdda yn vdda bn lone_stage
vyn mid yn 0
hn outn 0 vyn 1

.control
dc vbp 0 {rail} 0.002
meas dc vbp_volts when i(vyp)={ring_amps:.6e}
print vbp_volts > {name}_vbp.txt
alter vbp dc = $&vbp_volts
dc vbn 0 {rail} 0.002
meas dc vbn_volts when i(vyn)={ring_amps:.6e}
print vbn_volts > {name}_vbn.txt
alter vbn dc = $&vbn_volts
noise v(outp) vbp dec 20 20 19k 1
let pmos_amps = onoise_total
print pmos_amps > {name}_pmos.txt
noise v(outn) vbn dec 20 20 19k 1
let nmos_amps = onoise_total
print nmos_amps > {name}_nmos.txt
.endc
.end
"""
    bench.run(setup, f"{name}_lone", lone)
    devices = {}
    for part in ("vbp", "vbn", "pmos", "nmos"):
        devices.update(wave.read_values(setup.folder / f"{name}_{part}.txt"))
    volts = noise.starve_input_noise(devices["pmos_amps"], devices["nmos_amps"], STAGES, ring_slope)
    return RingNoise(ring_amps, ring_slope, devices["vbp_volts"], devices["vbn_volts"], devices["pmos_amps"],
                     devices["nmos_amps"], volts)


@dataclass
class Curves:
    code: int
    gm_inputs: np.ndarray
    gm_amps: np.ndarray
    vco: list

    def write(self, folder):
        """The two curve files of the model."""
        return (model.write_curve(folder / "gm_curve.txt", self.gm_inputs, self.gm_amps),
                model.write_vco_curve(folder / "vco_curve.txt", self.vco))


def curves(setup, name, trim, vco_points=VCO_POINTS):
    """The transconductor's and the VCO's curves at the trim code, the VCO's spanning the transconductor's currents."""
    inputs, amps = gm_curve(setup, f"{name}_gm", trim.code)
    for vid, current in zip(inputs, amps):
        print(f"point: transconductor at {vid:+.4f} V gives {current * 1e6:.4f} uA", flush=True)

    low, high = amps.min(), amps.max()
    centre_amps = float(np.interp(0.0, inputs, amps))
    vco = vco_curve(setup, f"{name}_vco", trim.code, low * (1 - VCO_MARGIN), high * (1 + VCO_MARGIN), vco_points,
                    centre_amps, trim.frequency)
    pins = [point.pin for point in vco]
    if min(pins) > low or max(pins) < high:
        raise ValueError(f"VCO curve spans {min(pins)} to {max(pins)} A at its pin, short of the transconductor's "
                         f"{low} to {high} A")
    return Curves(trim.code, inputs, amps, vco)


def vco_points():
    """The VCO curve's number of points: VCO_POINTS, or SIGNOFF_VCO_POINTS, a whole number from 3 to 33."""
    return bench.whole_setting("vco_points", VCO_POINTS, 3, 33)


def trimmed_curves(setup, name, cells):
    """List the bench's cells, trim at 27 C, and write the model's two curves at that code; returns the trim and the
    transconductor's and the VCO's curve files."""
    points = vco_points()
    for cell in cells:
        print(f"cell: {cell}", flush=True)
    trim = bench.centre_trim(setup)
    bench.say("code", trim.code)
    gm_file, vco_file = curves(setup, name, trim, points).write(setup.folder)
    return trim, gm_file, vco_file


def noise_level(setup, name, code):
    """The model's noise level: the transconductor's input noise, as the noise bench takes it, and the ring's
    starve-device estimate, summed in power. Returns the two parts and the sum in Vrms."""
    vn_gm, _ = bench.input_noise(setup, f"{name}_core", code)
    vn_ring = ring_noise(setup, f"{name}_ring", code).input_volts
    return vn_gm, vn_ring, noise.power_sum(vn_gm, vn_ring)
