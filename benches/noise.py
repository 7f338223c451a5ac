import math

from tools import bench, curve, noise

CODE = 12

setup = bench.Setup.from_environment()
total, values = bench.input_noise(setup, "noise", CODE)

devices = noise.device_totals(values)
for instance, volts in curve.largest(list(devices.items()), 10):
    print(f"contributor: {instance} {volts * 1e6:.2f} uVrms")
bench.say("vn_uvrms", total * 1e6)
bench.say("vn_devices_uvrms", math.sqrt(sum(volts ** 2 for volts in devices.values())) * 1e6)
