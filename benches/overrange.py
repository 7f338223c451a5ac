from tools import bench

setup = bench.Setup.from_environment()
code = bench.centre_trim(setup).code
bench.say("code", code)

# a ring that stops or folds above fs/2 needs a longer record to show it
high = bench.ring_frequency(setup, "overrange_high", code=code, temp=setup.temp, vinp=setup.vdd, vinn=0.0, stop=12e-6)
low = bench.ring_frequency(setup, "overrange_low", code=code, temp=setup.temp, vinp=0.0, vinn=setup.vdd, stop=26e-6)
bench.say("fmax_mhz", high / 1e6)
bench.say("fmin_mhz", low / 1e6)
