import numpy as np

from tools import bench, blocks, curve, decim, model, table

CELLS = ("fdsm_gm", "fdsm_vco", "fdsm_buf", "fdsm_quant", "fdsm_reg")
WORDS = 128

setup = bench.Setup.from_environment()
trim, gm_file, vco_file = blocks.trimmed_curves(setup, "agreement", CELLS)

# the model without noise, whose zero mean would only blur the DC averages
inputs = np.linspace(-bench.FULL_SCALE, bench.FULL_SCALE, 17)
program = model.build(setup.folder)
jobs = [model.Job(f"agreement_model{index:02d}", model.Stimulus(dc=float(vid)), WORDS, gm_file, vco_file)
        for index, vid in enumerate(inputs)]
words = model.run_all(program, setup.folder, jobs)
predicted = [decim.ring_frequency(table.point_mean(point), bench.CLOCK_HZ) for point in words]

# the whole path on transistors, each point its own simulation, its record sized from the model
measured = [bench.ring_frequency(setup, f"agreement_point{index:02d}", guess=bench.GUESS_MARGIN * guess, code=trim.code,
                                 temp=setup.temp, vid=float(vid))
            for index, (vid, guess) in enumerate(zip(inputs, predicted))]
for vid, frequency, guess in zip(inputs, measured, predicted):
    print(f"point: vid {vid:+.4f} V, transistors {frequency / 1e6:.4f} MHz, model {guess / 1e6:.4f} MHz", flush=True)

span = measured[-1] - measured[0]
errors = 100 * (np.array(predicted) - np.array(measured)) / abs(span)
for vid, error in zip(inputs, errors):
    print(f"point: vid {vid:+.4f} V, model error {error:+.4f} % of span", flush=True)
bench.say("span_mhz", span / 1e6)
bench.say("nonlinearity_pct", curve.nonlinearity_pct(inputs, measured))
bench.say("error_pct", float(np.max(np.abs(errors))))
