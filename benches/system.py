import os

from tools import bench, bitstream, curve

# 200 clocks read by the count slope, against 600 clocks read by density before (runs/record-length.txt)
CLOCKS = 200
SETTLE = 0.5e-6
INPUTS = (("minus", -bench.FULL_SCALE), ("zero", 0.0), ("plus", bench.FULL_SCALE))

setup = bench.Setup.from_environment()
# signoff passes every parameter as a real number; the recorded comparison sets a longer record
clocks = float(os.environ.get("SIGNOFF_CLOCKS", CLOCKS))
if clocks != int(clocks) or not 50 <= clocks <= 2000:
    raise ValueError(f"record of {clocks} clocks outside 50 to 2000")
clocks = int(clocks)

code = bench.centre_trim(setup).code
bench.say("code", code)

frequencies = []
for name, vid in INPUTS:
    stop = SETTLE + clocks / bench.CLOCK_HZ
    trace = bench.clocked_transient(setup, f"system_{name}", stop, ["v(clk)", "v(y)"], code=code, temp=setup.temp, vid=vid)
    window = trace["time"] >= SETTLE
    bits = bitstream.bits(trace["time"][window], trace["v(y)"][window], trace["time"][window], trace["v(clk)"][window],
                          setup.vdd / 2)
    if len(bits) != clocks:
        raise ValueError(f"{name}: {len(bits)} clocks sampled in place of {clocks}")
    frequencies.append(bitstream.ring_frequency(bitstream.count_slope(bits), bench.CLOCK_HZ))
    plain = bitstream.ring_frequency(bitstream.density(bits), bench.CLOCK_HZ)
    print(f"point: {name} full scale, density {bitstream.density(bits):.4f}, ring {frequencies[-1] / 1e6:.4f} MHz "
          f"by count slope, {plain / 1e6:.4f} MHz by density", flush=True)

bench.say("deviation_mhz", curve.peak_deviation(*frequencies) / 1e6)
bench.say("centre_mhz", frequencies[1] / 1e6)
