import numpy as np

from tools import bench, curve

setup = bench.Setup.from_environment()
code = bench.centre_trim(setup).code
bench.say("code", code)

inputs = np.linspace(-bench.FULL_SCALE, bench.FULL_SCALE, 17)
frequencies = []
for index, vid in enumerate(inputs):
    frequency = bench.ring_frequency(setup, f"tuning_point{index:02d}", code=code, temp=setup.temp, vid=float(vid))
    frequencies.append(frequency)
    print(f"point: vid {vid:+.4f} V gives {frequency / 1e6:.4f} MHz")

middle = len(inputs) // 2
bench.say("deviation_mhz", curve.peak_deviation(frequencies[0], frequencies[middle], frequencies[-1]) / 1e6)
bench.say("nonlinearity_pct", curve.nonlinearity_pct(inputs, frequencies))
bench.say("span_mhz", (frequencies[-1] - frequencies[0]) / 1e6)
