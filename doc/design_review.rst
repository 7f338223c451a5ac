Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. A second
set of cases came later from a reading of the plan. Each case below is kept with the fix that the design carries and
the bench or run that covers it. A case whose part is not built yet is on the pending list (signoff/pending) and says
so here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Input noise cannot close with IT = 4 uA, IB = 10 uA and undegenerated mirrors (white 27 to 44 uVrms, flicker
       30 to 76 uVrms against 40 uVrms).
     - high
     - IB = 20 uA and IT = 8 uA, pfet_01v8_lvt loads, res_high_po degeneration on every mirror whose headroom allows it,
       tails of 96/12 with 40 mV of degeneration, a degenerated DAC reference and base with the binary groups fed from a
       separate 16-unit copy.
     - The noise bench at every corner prints the ten largest contributors (``signoff sim signoff/fdsm.toml noise``).
       The polynoise bench holds a lone res_high_po to the thermal noise of an ideal resistor of its value (ratio 1.000
       at every corner). The devnoise bench holds a lone nfet_01v8 to the kit's flicker exponent EF = 0.84 (0.840) and
       to the area law (3.7 to 3.8 against 4), and a linear-region device to BSIM4's expression for the kit's NOIA
       (1.005 to 1.020, row flicker_magnitude). ``make crossings`` ran the noise bench at ff, 1.71 V, 85 C with high
       resistors (runs/crossings.txt). Since fdsm_gm is drawn, signoff/gm.toml holds the noise of the extracted
       transconductor alone, loaded by the extracted VCO at its trimmed code, to 40 uVrms (row gm_input_noise): 16.91,
       16.92 and 17.51 uVrms at tt, ss_cold and ff_hot in the CI run of 42d0688.
   * - 2
     - ideal_sqnr reads above its 70 dB bound on the decimated words.
     - high
     - Spectra divide out the decimator's response and drop the first 8 words after reset. The ideal bench runs fc of
       4.9, 5.0 and 5.1 MHz with four start phases each, with no dither and no detuning.
     - ``tests/test_spectrum.py`` holds the spectrum code to a -1 dBFS sine with first-order shaped white noise of
       known power through the decimator (69.3 dB raw, 67.3 dB with the response divided out, ±0.5 dB). The ideal
       bench prints all twelve results and their minimum, median and maximum, 69.3, 72.3 and 75.2 dB at tt in the CI
       run of 58e0abf. ``make ideal-attempts`` records three attempts (runs/ideal-attempt-1.txt to -3.txt): a record
       four times longer, and the tones either side of 1 kHz, gave 72.3 to 73.9 dB, with medians of 72.2 to 72.4 dB.
       The row misses its 70 dB bound and stays on the pending list with its best figure of 72.34 dB and the analysis
       (design notes, "Ideal SQNR above its bound").
   * - 3
     - Keeping the nearer of the last two codes returns the wrong code.
     - high
     - The search result c is compared with c + 1, which the search always measured; c costs one more run only when it
       was never measured; code 31 is kept and printed.
     - ``tests/test_trim.py`` on made-up monotonic tables with results 0, 3, 8, 11, 12, 23 and 31, ties both ways and a
       missing value that must fail; the trim bench with 10 samples at each corner.
   * - 4
     - The trim range is symmetric in current, not in frequency, so a sample 25% slow cannot reach 5 MHz.
     - medium
     - k = (42 + code)/105, so the typical corner trims near the middle of the range (finding 17).
     - The trim bench prints the code, held within 2 to 29 by the project row trim_code. ``make trim-range`` trims
       tt, ss_cold and ff_hot with IBIAS at 4.5 and 5.5 uA and 10 samples each, and keeps its result in
       runs/trim-range.txt.
   * - 5
     - Peak deviation falls below 1.6 MHz with the body effect and hot high-res poly.
     - high
     - Reff sized with the body factor, about 72 kOhm at tt.
     - The gmsweep bench prints Reff at every corner (stretch row reff); the tuning bench at every corner, and with 10
       mismatch samples at ss_cold. ``make crossings`` ran the tuning bench at ff, 1.71 V, 85 C with high resistors
       (runs/crossings.txt).
   * - 6
     - Spectra start in the decimator's settling words, and an unknown flip-flop start never clears.
     - high
     - Drop the first 8 words after reset. The model's flip-flops start low, and RST_N is held low for 8 clocks with
       CLK running.
     - The decimator bench holds RST_N low for 4 to 7 running clocks, releases it once one clock after CLK starts,
       and asserts it again in the middle of every later stream. It counts any unknown or high-impedance DATA or VALID
       after the first release as a failure, and compares the words after each release with the reference restarted
       there (row decimator_failures).
       The model bench prints the SNDR of the captures from word 8 and from word 16: 71.17 and 71.18 dB at tt, 68.87
       and 68.88 dB at ss_cold, 67.71 and 67.70 dB at ff_hot (CI run of 58e0abf). ``tests/test_spectrum.py`` shows
       that the first 8 words are left out.
   * - 7
     - A VCO block curve keyed to a source's setting misses the model agreement by the shunt current.
     - medium
     - Key the VCO curve to the current measured in series with its pin. The gmsweep bench and the model's
       transconductor curve read the transconductor current through a 0 V source in series with the VCO input.
     - ``tests/test_model.py`` chains the curves in the model past a shunt that takes a tenth of the fed current. The
       agreement bench prints the error at each of the 17 points: at most 0.025 % of span at tt, 0.089 % at ss_cold
       and 0.052 % at ff_hot (CI run of 58e0abf, ring frequencies timed at the ring node over two periods).
   * - 8
     - Large bias devices slow the start-up beyond 10 us.
     - medium
     - Degeneration first, so that gate area stays moderate.
     - The startup bench at every corner, at code 0 and -FS: 1.55 us at tt on the schematic.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - The noise of the ring's own starve transistors is in neither the noise bench output (Vbn minus Vbp) nor the
       model, so the SNDR row could read about 10 dB high.
     - high
     - Estimated by .noise of one stage's starve devices at the ring current, each weighted by its tenth of the
       period, and summed in power with the transconductor's noise as the model's noise level.
     - The noise bench at every corner (stretch rows ring_noise and path_noise).
   * - 2
     - Twelve ideal SQNR results become one figure with no rule for a two-sided limit.
     - medium
     - The ideal bench reports the result farthest from 67 dB as ideal.sqnr_db, the lower one of two at equal
       distance, and prints all twelve.
     - ``tests/test_spectrum.py`` checks the choice with outliers on both sides, in both orders, and with a tie.

Review of the first circuit
---------------------------

Read from the first transistor cut's netlists, its CI run and re-runs of its benches. Figures are from the benches
named, on the schematic transconductor, buffer and quantizer with the extracted fdsm_vco unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 9
     - ``tran 10n`` capped the time step, so the ring benches read 0.7 to 0.9 % low and the trim search chose its code
       on a biased figure.
     - high
     - Every ring transient has a 1.5 ns largest step and every clocked one 1 ns (tools/bench.py).
     - ``make timestep`` keeps runs/timestep.txt: the trimmed centre at tt moved from 5.0118 to 5.0137 MHz, 0.04 %,
       when the ring's step was halved to 0.75 ns (extracted VCO, commit 201fc71). Unit tests refuse a step above
       5 ns or a garbled one.
   * - 10
     - Command benches ran ngspice on two threads.
     - medium
     - Every command bench writes ``set num_threads=1`` into its run folder.
     - The two trims of the first ``make timestep``, on the schematic VCO, took 100.3 s of CPU in 100.8 s of wall time.
   * - 11
     - The trim DAC's groups were single binned devices of different widths, so some steps were 0.8 of an LSB and one
       was 4.6 % of fc.
     - high
     - Every device of the DAC is one 4/16 nfet_01v8 unit, repeated as separate instances and drawn as one
       common-centroid array inside a ring of dummies (finding 18).
     - The dac bench sweeps all 32 codes at each corner, held by the rows dac_step (at most 3 %) and dac_monotonic.
       ``make trim30`` keeps 30 mismatch samples a corner in runs/trim30.txt.
   * - 12
     - Peak deviation at ss_cold and the ring ceiling at ff_hot kept little margin.
     - medium
     - Tails of 6.7 uA, so the ring ceiling is 1.67 fc, and Rs of 42.9 kOhm. Every binding row is aimed at 5 % inside
       its limit.
     - The rows peak_deviation_mismatch and nonlinearity_mismatch run the tuning bench with 10 mismatch samples at
       ss_cold. The README lists every margin. ``make crossings`` keeps runs/crossings.txt.
   * - 13
     - The ring's own starve devices add noise that neither the noise bench nor the model held.
     - medium
     - Estimated and carried as the model's noise level. The input_noise row stays the transconductor's.
     - The noise bench at every corner: .noise of one stage's starve devices at the ring current, each weighted by
       its tenth of the period, printed alone and summed in power with the transconductor's noise.
   * - 14
     - The flicker magnitude of a lone device had not been held against the kit's NOIA.
     - medium
     - None needed.
     - The devnoise bench holds a 10/6 nfet_01v8 at 20 mV of Vds within 10 % of BSIM4's linear-region expression
       for NOIA = 2.5e42 (row flicker_magnitude).

Review of the closed corners, the model and the logic
-----------------------------------------------------

Read from the netlists, the layout script, the recorded runs and a CI run of main on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 15
     - The sign-off ran far over its time and CPU budget on a clean clone, and the system bench passed its time-out,
       because benches ran several simulators inside one job and the ring and clocked records were longer than their
       figures need.
     - high
     - One simulator at a time inside a bench. The trim search predicts its trials (two to four runs in place of six),
       the system bench reads 200 clocks a point by the slope of the running count of Y, power averages 4 us, and the
       start-up record ends at 11 us with the default charge tolerance (design notes, "Sign-off over its budget on a
       clean clone"). The ring benches keep one ngspice per bench process and time the ring node over two whole
       periods after 150 ns with a 1.5 ns largest step, and the model runs in Verilator (design notes, "Ring frequency
       timed at the buffer output carried step noise", "Every ring run read the kit's models again" and "The model
       took most of the ideal bench in Icarus").
     - ``make record-length`` (runs/record-tuning.txt, record-system.txt, record-power.txt and record-curves.txt) and
       ``make timestep`` (runs/timestep.txt) compare each cut with the longer record or the smaller step. The CI run
       of 201fc71 on a clean clone of this 8-core machine, empty HOME and nothing else running, exited 0 in 20 min
       57 s of wall time with 126.2 min of CPU, within the 30 minutes and 160 CPU minutes; runs/ci-profile.txt holds
       its per-job profile (tools/profile.py). ``make main`` on a fresh clone of eeb346d passed in 8 min 24 s while
       ``make table`` held six of the eight cores. The run of
       6d95b82 took 168.8 min of CPU on an earlier, slower machine until the system bench went to 50 clocks a point
       (design notes, "Sign-off over its CPU budget after the noise and trim repairs"). On the extracted fdsm_gm,
       50 clocks read the zero-input point at ss_cold 0.215 MHz low, and ``make record-system`` on 201fc71 showed
       that 200 clocks hold the deviation within 0.005 MHz of 400 (design notes, "Whole-circuit deviation read low
       at ss_cold over 50 clocks").
   * - 16
     - Input noise keeps 1.5 % of margin at ff, 1.71 V, 85 C with high resistors (39.4 uVrms against 40). Run at the
       code of its own trim in place of code 12, the noise bench read 41.3 uVrms there and 40.0 uVrms at ss_cold.
     - medium
     - The noise bench runs at the code of the corner's trim at 27 C. The group reference and every group sit on
       identical degeneration pieces, the DAC turnaround is degenerated, the ring's Vbn diode is 20/20, the IB mirror
       carries 0.39 V of degeneration, and the IB devices, the Id2 mirror and the pair have four times their gate
       area (design notes, "Noise bench at a fixed code read low", "Group mirrors carried most of the VCO's input
       noise" and "Input noise over its goal at the hot crossing with high resistors").
     - The rows input_noise_margin (at most 38 uVrms at tt, ss_cold and ff_hot) and input_noise_crossing (at most
       38 uVrms at the four crossings). ``make crossings`` on bf635d8 read 22.8 to 29.3 uVrms at the crossings
       (runs/crossings.txt), with a deviation of at least 1.90 MHz there.
   * - 17
     - The trim range is nearly used up at the slow corners (codes 24 to 27 at ss_cold, 27 to 30 at ss, 1.89 V, 0 C
       with high resistors).
     - medium
     - The DAC gives (42 + code)/105, both counts multiples of the array's 7 rows, and the ring's MIM load is 9.8 by
       9.8 um, so that the codes centre on the slow and fast crossings (design notes, "Trim range used up at the slow
       crossing" and "Drawn ring slower after the DAC was redrawn").
     - The rows trim_code (2 to 29 at each corner) and trim_code_crossing (2 to 29 at ss, 1.89 V, 0 C with high
       resistors and at ff, 1.71 V, 85 C with low resistors), each with 10 samples. ``make trim30`` on 6194248 gave
       codes 13 to 15 at tt, 21 to 24 at ss_cold and 8 to 11 at ff_hot with 30 samples (runs/trim30.txt), and ``make
       crossings`` on bf635d8 gave 23 to 26 and 4 to 5 at those crossings with 10 (runs/crossings.txt), on the
       extracted VCO. ``make trim-range`` (runs/trim-range.txt) covers IBIAS 10 % low and high at every corner, with
       codes 28 to 31 at ss_cold with IBIAS 10 % low, the one case that uses up the range.
   * - 18
     - The DAC array has no dummy rows above and below, and its groups are not spread evenly over the rows.
     - medium
     - A row of dummies above and below the array and a dummy at both ends of each row. layout/dac_array.tcl gives
       each group the floor or the ceiling of its count over the 7 rows in every row, exactly 15 of MREF and 6 of
       MBASE, and pairs the units through the centre.
     - ``tests/test_dac_array.py`` holds the drawn assignment to its shares and its pairs, and refuses uneven,
       asymmetric and garbled maps from tests/cases/. The layout script prints each group's count per row.
       ``signoff run signoff/vco.toml`` passes DRC, LVS and its row on c859ebd, and the dac rows are met.
   * - 19
     - Every res_high_po of fdsm_gm is drawn at W = 1 um, a width that the kit's generator does not offer.
     - medium
     - Every resistor of fdsm_gm is a chain of res_high_po_0p69 pieces, each its own instance: one 26.18 um piece for
       the load, copy, Id2 mirror and IB resistors, four 21.67 um pieces for Rs, and 3.22 um pieces for the tails in
       their 4:3 ratio (design notes, "Transconductor resistors at a width that cannot be drawn").
     - The rows reff, ib, input_noise, peak_deviation and nonlinearity at the three corners, and gmsweep, noise and
       tuning at the crossings in runs/crossings.txt (Reff 60.2 to 81.7 kOhm). fdsm_gm is drawn from the same pieces
       (layout/fdsm_gm.tcl), and ``signoff run signoff/gm.toml`` passes DRC and LVS on them in the CI run of 42d0688.
       Every transistor row now runs on the extracted block: Reff reads 69.4, 74.3 and 66.1 kOhm at tt, ss_cold and
       ff_hot, as on the schematic, and ``make crossings`` on 38fd39e gave 60.2 to 81.7 kOhm at the crossings.

Review of the extensions
------------------------

Read from the plan's extensions, the netlists and recorded runs of main after the sign-off was brought within its
budget, a CI run of main on a clean clone, and runs at skewed corners that the benches did not hold. Findings 24 to 28
concern the power-down and the second-order mode, and are answered where those parts are built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 20
     - At sf, 0 C, 1.71 V with high resistors and capacitors, the DAC copy kept 47.5 mV above saturation at code 31 and
       +FS, against 50 mV.
     - high
     - The turnaround MPG and MPG2 became 8/12 on the same resistor pieces, which takes 62 mV off the diode's Vsg (design
       notes, "DAC copy short of headroom at the sf crossing").
     - The crossing sf_cold_lv_rhigh and its row dac_headroom_crossing in signoff/crossings.toml, run in every CI,
       with ss, 1.89 V, 0 C and low resistors, where the regulated rail is lowest: 109.5 and 64.3 mV in the CI run of
       201fc71.
   * - 21
     - ``make main`` failed from an empty environment: Magic's start-up file looked for the kit under HOME.
     - medium
     - The Makefile sets PDK_ROOT, PDK and FLOW_HOME where the environment has none and exports them.
     - ``env -i PATH=$PATH HOME=$(mktemp -d) TERM=dumb make main`` on a fresh clone with the exports passed in 5 min
       8 s with the ring still on VDDA, and on a fresh clone of eeb346d, on the regulated rail, in 8 min 24 s while
       ``make table`` held six of the eight cores.
   * - 22
     - A source follower cannot make the ring's rail: with its bulk at VSS its gate would need about 2.3 V.
     - high
     - fdsm_reg makes VR with a pfet_01v8_lvt pass device, a mirror-loaded error amplifier with a 2.3 pF Miller
       capacitor, a copy of IBIAS in a resistor as reference and a 7.2 pF MIM capacitor (design notes, "Regulated ring
       rail").
     - Row regulator_phase_margin (at least 60 degrees with the ring as load, at code 0 and -FS, code 16 and code 31
       and +FS) at the three corners, 80.4, 108.0 and 81.8 degrees in the CI run of 201fc71; the start-up row runs
       with the regulator; the noise rows hold the rail's noise referred through the ring's slope against VR.
   * - 23
     - On a lower rail the ring runs faster and the fast corners would trim below code 0.
     - high
     - The ring's load capacitors became 10.47 um, and with the rail's 5:8 divider and the 6/0.15 inverter pmos of the
       low-rail repair the trim codes lie within 3 to 28 at the corners and the slow and fast crossings with 10
       samples (design notes, "Trim re-centred on the regulated rail" and "Low rail repaired: a higher set point and a
       wider inverter pmos").
     - Rows trim_code and trim_code_crossing with 10 samples in every CI run: 14 to 16, 27 to 28 and 3 to 4 at the
       corners in the CI run of 201fc71. ``make trim30`` and ``make crossings`` on 201fc71 read codes 2 to 29 and 3 to
       28 (runs/trim30.txt, runs/crossings.txt). ``make trim-range`` on 201fc71 covers IBIAS from 5 % low to 10 % high
       at every corner, and the datasheet asks for 4.75 to 5.5 uA (design notes, "Trim range against IBIAS on the
       regulated rail").
