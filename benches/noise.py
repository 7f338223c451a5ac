import math

from tools import bench, blocks, curve, noise

# the part runs at the code that its production trim at 27 C picks, and the group mirrors' share of the noise grows
# with the code
setup = bench.Setup.from_environment()
trim = bench.centre_trim(setup)
bench.say("code", trim.code)
total, values = bench.input_noise(setup, "noise", trim.code)

devices = noise.device_totals(values)
for instance, volts in curve.largest(list(devices.items()), 10):
    print(f"contributor: {instance} {volts * 1e6:.2f} uVrms")
bench.say("vn_uvrms", total * 1e6)
bench.say("vn_devices_uvrms", math.sqrt(sum(volts ** 2 for volts in devices.values())) * 1e6)

# the ring's starve devices, which the noise of a .noise run at the operating point leaves out, and the sum in power
# that the model takes as its noise level
ring = blocks.ring_noise(setup, "ringnoise", trim.code)
print(f"point: ring current {ring.ring_amps * 1e6:.3f} uA at code {trim.code}, slope {ring.ring_slope * 1e6:.3f} uA/V")
print(f"point: starve noise pmos {ring.pmos_amps * 1e9:.3f} nArms at Vbp {ring.vbp_volts:.3f} V, "
      f"nmos {ring.nmos_amps * 1e9:.3f} nArms at Vbn {ring.vbn_volts:.3f} V")
bench.say("vn_ring_uvrms", ring.input_volts * 1e6)
bench.say("vn_total_uvrms", noise.power_sum(total, ring.input_volts) * 1e6)
