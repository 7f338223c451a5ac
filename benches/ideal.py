import os
import statistics
from pathlib import Path

from tools import bench, model, spectrum, table

DEVIATION_HZ = 1.6e6
CENTRES_HZ = (4.9e6, 5.0e6, 5.1e6)
# Y depends on the phase modulo half a period, so the start phases share that half
PHASES = (0.0, 0.125, 0.25, 0.375)
LEVEL_DB = -1.0
# the row's centre: the first-order FDSM formula at -1 dBFS, rounded
FORMULA_DB = 67.0
CURVE_SPAN = 0.4

folder = Path(os.environ.get("SIGNOFF_DIR", ""))
if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
    raise ValueError("not run by signoff: SIGNOFF_DIR unset or missing")

# the record length and tone are fixed for the row; the recorded attempts in runs/ vary them through signoff's --at
# signoff passes every parameter as a real number
WORDS = float(os.environ.get("SIGNOFF_WORDS", 2 ** 12))
TONE_HZ = float(os.environ.get("SIGNOFF_TONE_HZ", 1e3))
if WORDS != int(WORDS) or WORDS < 256 or not 0 < TONE_HZ < 19e3:
    raise ValueError(f"record of {WORDS} words or tone of {TONE_HZ} Hz outside 256 words and 0 to 19 kHz")
WORDS = int(WORDS)

program = model.build(folder)
tone_bin = spectrum.coherent_bin(TONE_HZ, WORDS)
amplitude = table.FULL_SCALE * 10 ** (LEVEL_DB / 20)
frequency = spectrum.bin_frequency(tone_bin, WORDS)
print(f"tone: bin {tone_bin} of {WORDS} words, {frequency:.3f} Hz", flush=True)
bench.say("formula_db", spectrum.formula_sqnr_db(DEVIATION_HZ, LEVEL_DB))

# the transconductor passes the input as it is, and the VCO is a straight line through fc with fd at full scale
gm_file = model.write_curve(folder / "ideal_gm.txt", [-CURVE_SPAN, CURVE_SPAN], [-CURVE_SPAN, CURVE_SPAN])
jobs = []
for centre in CENTRES_HZ:
    vco_file = model.write_curve(folder / f"ideal_vco_{centre / 1e6:.1f}.txt", [-CURVE_SPAN, CURVE_SPAN],
                                 [centre - DEVIATION_HZ * CURVE_SPAN / table.FULL_SCALE,
                                  centre + DEVIATION_HZ * CURVE_SPAN / table.FULL_SCALE])
    for phase in PHASES:
        jobs.append(model.Job(f"ideal_fc{centre / 1e6:.1f}_phase{phase:.3f}",
                              model.Stimulus(amplitude=amplitude, frequency=frequency, phase=phase),
                              WORDS + spectrum.DROPPED, gm_file, vco_file))

results = []
for job, words in zip(jobs, model.run_all(program, folder, jobs)):
    results.append(spectrum.sndr(words, tone_bin, WORDS))
    print(f"point: {job.name}, SQNR {results[-1].sndr_db:.2f} dB, {results[-1].raw_db:.2f} dB before equalisation",
          flush=True)

values = [result.sndr_db for result in results]
bench.say("sqnr_min_db", min(values))
bench.say("sqnr_median_db", statistics.median(values))
bench.say("sqnr_max_db", max(values))
bench.say("sqnr_db", spectrum.farthest_from(values, FORMULA_DB))
