from tools import bench

setup = bench.Setup.from_environment()
result = bench.centre_trim(setup)

for code, frequency in result.trials:
    print(f"trial: code {code:2d} gives {frequency / 1e6:.4f} MHz")
bench.say("code", result.code)
bench.say("fc_mhz", result.frequency / 1e6)
