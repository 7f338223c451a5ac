import math

from tools import bench, curve, noise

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
