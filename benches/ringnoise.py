from tools import bench, blocks, noise

# at the code of the corner's own trim at 27 C, as the noise bench
setup = bench.Setup.from_environment()
code = bench.centre_trim(setup).code
bench.say("code", code)
ring = blocks.ring_noise(setup, "ringnoise", code)

# the transconductor's own noise, as the noise bench takes it
vn_gm, _ = bench.input_noise(setup, "ringnoise_core", code)

print(f"point: ring current {ring.ring_amps * 1e6:.3f} uA at code {code}, slope {ring.ring_slope * 1e6:.3f} uA/V")
print(f"point: starve noise pmos {ring.pmos_amps * 1e9:.3f} nArms at Vbp {ring.vbp_volts:.3f} V, "
      f"nmos {ring.nmos_amps * 1e9:.3f} nArms at Vbn {ring.vbn_volts:.3f} V")
bench.say("vn_gm_uvrms", vn_gm * 1e6)
bench.say("vn_ring_uvrms", ring.input_volts * 1e6)
bench.say("vn_total_uvrms", noise.power_sum(vn_gm, ring.input_volts) * 1e6)
