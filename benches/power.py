import numpy as np

from tools import bench

SETTLE = 2e-6
STOP = 12e-6

setup = bench.Setup.from_environment()
code = bench.centre_trim(setup).code
bench.say("code", code)

trace = bench.transient(setup, "power", STOP, ["i(vdda)", "i(vddd)"], step="5n", options=".option chgtol=1e-16",
                        code=code, temp=setup.temp, clock=True)
window = trace["time"] >= SETTLE
time = trace["time"][window]
for supply in ("vdda", "vddd"):
    # the source current flows into its positive node, so drawn current is its negative
    drawn = -np.trapezoid(trace[f"i({supply})"][window], time) / (time[-1] - time[0])
    bench.say(f"{supply}_ua", drawn * 1e6)
    trace[supply] = drawn
bench.say("power_uw", setup.vdd * (trace["vdda"] + trace["vddd"]) * 1e6)
