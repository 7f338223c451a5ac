from tools import bench, blocks, decim, model, spectrum, table

CELLS = ("fdsm_gm", "fdsm_vco", "fdsm_buf", "fdsm_quant", "fdsm_reg")
WORDS = 2 ** 12
TABLE_WORDS = 128
# the second capture starts this many words after reset, to show that the first one has settled
LATE_START = 16
LEVEL_DB = -1.0
TONE_HZ = 1e3
SINE_SEED = 1
TABLE_SEED = 101

setup = bench.Setup.from_environment()
trim, gm_file, vco_file = blocks.trimmed_curves(setup, "model", CELLS)

# noise is white in the model: the flicker shape of the transistor noise is not reproduced
vn_gm, vn_ring, vn = blocks.noise_level(setup, "model_noise", trim.code)
bench.say("vn_gm_uvrms", vn_gm * 1e6)
bench.say("vn_ring_uvrms", vn_ring * 1e6)
bench.say("vn_uvrms", vn * 1e6)

program = model.build(setup.folder)

# correction table at 17 DC inputs, as the production trim builds it, and a -1 dBFS sine on a coherent bin near
# 1 kHz
inputs = table.inputs()
jobs = [model.Job(f"model_table{index:02d}", model.Stimulus(dc=float(vid), noise_uvrms=vn * 1e6, seed=TABLE_SEED + index),
                  TABLE_WORDS, gm_file, vco_file) for index, vid in enumerate(inputs)]
tone_bin = spectrum.coherent_bin(TONE_HZ, WORDS)
amplitude = table.FULL_SCALE * 10 ** (LEVEL_DB / 20)
sine = model.Stimulus(amplitude=amplitude, frequency=spectrum.bin_frequency(tone_bin, WORDS), noise_uvrms=vn * 1e6,
                      seed=SINE_SEED)
jobs.insert(0, model.Job("model_sine", sine, WORDS + LATE_START, gm_file, vco_file))
words, *points = model.run_all(program, setup.folder, jobs)

means = [table.point_mean(point) for point in points]
for vid, mean in zip(inputs, means):
    print(f"point: table at {vid:+.4f} V, mean word {mean:.1f}, {decim.ring_frequency(mean, bench.CLOCK_HZ) / 1e6:.4f} MHz", flush=True)
correction = table.build(inputs, means)
print(f"point: sine of {amplitude:.4f} V at {sine.frequency:.3f} Hz, bin {tone_bin} of {WORDS} words", flush=True)

raw = spectrum.sndr(words, tone_bin, WORDS)
volts = correction.correct(words)
corrected = spectrum.sndr(volts, tone_bin, WORDS)
late = spectrum.sndr(volts, tone_bin, WORDS, dropped=LATE_START)
bench.say("sndr_db", corrected.sndr_db)
bench.say("sndr_raw_db", raw.sndr_db)
bench.say("sndr_unequalised_db", corrected.raw_db)
bench.say("sndr_from_word8_db", corrected.sndr_db)
bench.say("sndr_from_word16_db", late.sndr_db)
