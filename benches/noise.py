import math

from tools import bench, blocks, curve, noise

# steps on VR and on the input that time the ring's sensitivities to its rail and to the input
RAIL_STEP = 0.03
INPUT_STEP = 0.02


def rail_core(setup, volts, name):
    """fdsm_core with VR held by a source of the given volts and the regulator's output left open, which moves the rail
    whether the regulator regulates or sits in dropout."""
    block = bench.subcircuit(bench.CORE.read_text(), "fdsm_core")
    held = bench.rewired(block, (), {"xreg": ("VDDA VSS IBIAS VR", "VDDA VSS IBIAS VR_OPEN")},
                         [f"vrail VR VSS dc {volts:.6f}"])
    core = setup.folder / f"{name}_core.spice"
    core.write_text(held + "\n")
    return core


def rail_slopes(setup, code, guess, rail_volts):
    """The ring's frequency slope against VR about its operating level, and against Vid."""
    rail = {sign: bench.ring_frequency(setup, f"rail_{sign:+d}", guess=guess, code=code, temp=setup.temp,
                                       core=rail_core(setup, rail_volts + sign * RAIL_STEP, f"rail_{sign:+d}"))
            for sign in (-1, 1)}
    inputs = {sign: bench.ring_frequency(setup, f"input_{sign:+d}", guess=guess, code=code, temp=setup.temp,
                                         vid=sign * INPUT_STEP)
              for sign in (-1, 1)}
    for sign in (-1, 1):
        print(f"point: VR {rail_volts + sign * RAIL_STEP:.4f} V: ring {rail[sign] / 1e6:.4f} MHz; "
              f"input {sign * INPUT_STEP:+.3f} V: ring {inputs[sign] / 1e6:.4f} MHz")
    return (rail[1] - rail[-1]) / (2 * RAIL_STEP), (inputs[1] - inputs[-1]) / (2 * INPUT_STEP)


# the part runs at the code that its production trim at 27 C picks, and the group mirrors' share of the noise grows
# with the code
setup = bench.Setup.from_environment()
trim = bench.centre_trim(setup)
bench.say("code", trim.code)
total, values = bench.input_noise(setup, "noise", trim.code)

devices = noise.device_totals(values)
for instance, volts in curve.largest(list(devices.items()), 10):
    print(f"contributor: {instance} {volts * 1e6:.2f} uVrms")
bench.say("vn_bias_uvrms", total * 1e6)
bench.say("vn_devices_uvrms", math.sqrt(sum(volts ** 2 for volts in devices.values())) * 1e6)

# the rail's own noise moves the ring's swing, which the starve devices' gate drives leave out
rail_level, rail_volts = bench.rail_noise(setup, "railnoise", trim.code)
rail_slope, input_slope = rail_slopes(setup, trim.code, bench.GUESS_MARGIN * trim.frequency, rail_level)
rail = noise.rail_input_noise(rail_volts, rail_slope, input_slope)
print(f"point: VR noise {rail_volts * 1e6:.2f} uVrms, ring {rail_slope / 1e6:.3f} MHz/V on VR and "
      f"{input_slope / 1e6:.3f} MHz/V at the input")
bench.say("vn_rail_uvrms", rail * 1e6)
total = noise.power_sum(total, rail)
bench.say("vn_uvrms", total * 1e6)

# the ring's starve devices, which the noise of a .noise run at the operating point leaves out, and the sum in power
# that the model takes as its noise level
ring = blocks.ring_noise(setup, "ringnoise", trim.code)
print(f"point: ring current {ring.ring_amps * 1e6:.3f} uA at code {trim.code}, slope {ring.ring_slope * 1e6:.3f} uA/V")
print(f"point: starve noise pmos {ring.pmos_amps * 1e9:.3f} nArms at Vbp {ring.vbp_volts:.3f} V, "
      f"nmos {ring.nmos_amps * 1e9:.3f} nArms at Vbn {ring.vbn_volts:.3f} V")
bench.say("vn_ring_uvrms", ring.input_volts * 1e6)
bench.say("vn_total_uvrms", noise.power_sum(total, ring.input_volts) * 1e6)
