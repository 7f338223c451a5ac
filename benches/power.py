import os

from tools import bench, wave

SETTLE = 0.5e-6
# the supply current averaged over 4 us, against 10 us in runs/record-power.txt
WINDOW = 4e-6

setup = bench.Setup.from_environment()
# signoff passes every parameter as a real number; the recorded comparison sets a longer window
window = float(os.environ.get("SIGNOFF_WINDOW_US", WINDOW * 1e6)) * 1e-6
if not 1e-6 <= window <= 40e-6:
    raise ValueError(f"averaging window of {window} s outside 1 to 40 us")

code = bench.centre_trim(setup).code
bench.say("code", code)

trace = bench.clocked_transient(setup, "power", SETTLE + window, ["i(vdda)", "i(vddd)"], code=code, temp=setup.temp)

# a source's current flows into its positive node, so the drawn current is its negative
drawn = {supply: -wave.average(trace["time"], trace[f"i({supply})"], SETTLE) for supply in ("vdda", "vddd")}
for supply, current in drawn.items():
    bench.say(f"{supply}_ua", current * 1e6)
bench.say("power_uw", setup.vdd * sum(drawn.values()) * 1e6)
