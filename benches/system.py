from concurrent.futures import ThreadPoolExecutor

from tools import bench, bitstream, curve

# 200 clocks read by the count slope after 0.3 us, against 400 clocks in runs/record-system.txt; at ss_cold the
# ring runs 120 to 140 kHz below fs/4 at zero input, and with the ring on VDDA 50 or 100 clocks, less than two beats
# of the pattern of ones, read that point 0.215 or 0.056 MHz low
CLOCKS = 200
SETTLE = 0.3e-6
INPUTS = (("minus", -bench.FULL_SCALE), ("zero", 0.0), ("plus", bench.FULL_SCALE))


setup = bench.Setup.from_environment()
# the recorded comparison sets a longer record; make main runs the three inputs at once, a sign-off one at a time
clocks = bench.whole_setting("clocks", CLOCKS, 50, 2000)
jobs = bench.whole_setting("jobs", 1, 1, len(INPUTS))

code = bench.centre_trim(setup).code
bench.say("code", code)


def measure(point):
    name, vid = point
    stop = SETTLE + clocks / bench.CLOCK_HZ
    trace = bench.clocked_transient(setup, f"system_{name}", stop, ["v(clk)", "v(y)"], code=code, temp=setup.temp,
                                    vid=vid)
    window = trace["time"] >= SETTLE
    bits = bitstream.bits(trace["time"][window], trace["v(y)"][window], trace["time"][window], trace["v(clk)"][window],
                          setup.vdd / 2)
    if len(bits) != clocks:
        raise ValueError(f"{name}: {len(bits)} clocks sampled in place of {clocks}")
    return bits


with ThreadPoolExecutor(max_workers=jobs) as pool:
    streams = list(pool.map(measure, INPUTS))

frequencies = []
for (name, _), bits in zip(INPUTS, streams):
    frequencies.append(bitstream.ring_frequency(bitstream.count_slope(bits), bench.CLOCK_HZ))
    plain = bitstream.ring_frequency(bitstream.density(bits), bench.CLOCK_HZ)
    print(f"point: {name} full scale, density {bitstream.density(bits):.4f}, ring {frequencies[-1] / 1e6:.4f} MHz "
          f"by count slope, {plain / 1e6:.4f} MHz by density", flush=True)

bench.say("deviation_mhz", curve.peak_deviation(*frequencies) / 1e6)
bench.say("centre_mhz", frequencies[1] / 1e6)
