import math
import os
from pathlib import Path

from tools import curve, wave

values = wave.read_values(Path(os.environ["SIGNOFF_DIR"]) / "noise_devices.txt")

# one total for each instance: a transistor's model card, or a resistor's head and body, summed in power
power = {}
for name, volts in values.items():
    parts = name.split(".")
    if parts[:2] == ["inoise_total", "m"] and parts[-1].startswith("msky130"):
        instance = ".".join(parts[2:-1])
    elif parts[0] == "inoise_total_r" and len(parts) > 2 and not parts[-1].endswith(("_thermal", "_1overf")):
        instance = ".".join(parts[1:-1])
    else:
        continue
    power[instance] = power.get(instance, 0.0) + volts ** 2
if not power:
    raise ValueError("noise_devices.txt holds no device noise")

for instance, volts in curve.largest([(instance, math.sqrt(total)) for instance, total in power.items()], 10):
    print(f"contributor: {instance} {volts * 1e6:.2f} uVrms")
print(f"vn_devices_uvrms = {math.sqrt(sum(power.values())) * 1e6:.5g}")
