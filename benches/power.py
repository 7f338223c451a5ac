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

# 0 V sources in the core read the regulator's supply current and the current that it hands the ring on VR
block = bench.subcircuit(bench.CORE.read_text(), "fdsm_core")
metered = bench.rewired(block, (), {"xreg": ("VDDA VSS IBIAS VR", "VDDA_REG VSS IBIAS VR_OUT")},
                        ["vreg_supply VDDA VDDA_REG dc 0", "vreg_out VR_OUT VR dc 0"])
core = setup.folder / "power_core.spice"
core.write_text(metered + "\n")
regulator_in, regulator_out = "i(v.xdut.vreg_supply)", "i(v.xdut.vreg_out)"

trace = bench.clocked_transient(setup, "power", SETTLE + window, ["i(vdda)", "i(vddd)", regulator_in, regulator_out], code=code,
                                temp=setup.temp, core=core)

# a source's current flows into its positive node, so the drawn current is its negative
drawn = {supply: -wave.average(trace["time"], trace[f"i({supply})"], SETTLE) for supply in ("vdda", "vddd")}
for supply, current in drawn.items():
    bench.say(f"{supply}_ua", current * 1e6)
bench.say("power_uw", setup.vdd * sum(drawn.values()) * 1e6)

regulator = wave.average(trace["time"], trace[regulator_in], SETTLE)
ring = wave.average(trace["time"], trace[regulator_out], SETTLE)
if not 0 < ring < regulator:
    raise RuntimeError(f"the regulator draws {regulator} A and hands VR {ring} A")
print(f"point: the regulator draws {regulator * 1e6:.2f} uA, of which {ring * 1e6:.2f} uA leave on VR")
bench.say("regulator_ua", regulator * 1e6)
bench.say("regulator_own_ua", (regulator - ring) * 1e6)
