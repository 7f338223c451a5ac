from concurrent.futures import ThreadPoolExecutor

from tools import bench, bitstream, curve

CLOCKS = 600
SETTLE = 2e-6
INPUTS = (("minus", -bench.FULL_SCALE), ("zero", 0.0), ("plus", bench.FULL_SCALE))

setup = bench.Setup.from_environment()
code = bench.centre_trim(setup).code
bench.say("code", code)


def density(point):
    name, vid = point
    stop = SETTLE + CLOCKS / bench.CLOCK_HZ
    trace = bench.clocked_transient(setup, f"system_{name}", stop, ["v(clk)", "v(y)"], code=code, temp=setup.temp, vid=vid)
    window = trace["time"] >= SETTLE
    bits = bitstream.bits(trace["time"][window], trace["v(y)"][window], trace["time"][window], trace["v(clk)"][window],
                          setup.vdd / 2)
    if len(bits) != CLOCKS:
        raise ValueError(f"{name}: {len(bits)} clocks sampled in place of {CLOCKS}")
    return bitstream.density(bits)


# the three inputs are three ngspice runs of one thread each, run at once
with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
    densities = list(pool.map(density, INPUTS))

frequencies = []
for (name, _), point in zip(INPUTS, densities):
    frequencies.append(bitstream.ring_frequency(point, bench.CLOCK_HZ))
    print(f"point: {name} full scale, density {point:.4f}, ring {frequencies[-1] / 1e6:.4f} MHz")

bench.say("deviation_mhz", curve.peak_deviation(*frequencies) / 1e6)
bench.say("centre_mhz", frequencies[1] / 1e6)
