import numpy as np

from tools import bench, curve

FIRST_CODE_GUESS = 3e6

setup = bench.Setup.from_environment()

# codes rise, so each record is sized from the code below it
codes = range(32)
frequencies = []
guess = FIRST_CODE_GUESS
for code in codes:
    frequency = bench.ring_frequency(setup, f"dac_code{code:02d}", guess=guess, code=code, temp=setup.temp)
    frequencies.append(frequency)
    guess = frequency
    print(f"point: code {code:2d} gives {frequency / 1e6:.4f} MHz", flush=True)

steps = curve.code_steps_pct(list(codes), frequencies)
largest, smallest = int(np.argmax(steps)), int(np.argmin(steps))
print(f"largest step from code {largest} to {largest + 1}, smallest from code {smallest} to {smallest + 1}")
bench.say("max_step_pct", float(steps[largest]))
bench.say("min_step_pct", float(steps[smallest]))
