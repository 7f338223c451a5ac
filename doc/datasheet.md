# sciphase-monitor-adc datasheet

## Design

sciphase-monitor-adc is a hard macro on SKY130 that digitizes a differential monitor voltage. It is a first-order
VCO-based frequency delta-sigma modulator for 1.71 to 1.89 V and 0 to 85 C, made of the analog core fdsm_core and the
decimator fdsm_decim.

In fdsm_core, a source-degenerated transconductor (fdsm_gm) turns the differential input into a current. A 5-bit trim
DAC in fdsm_vco scales that current, bias and signal together, and starves a five-stage ring oscillator. After trim at
27 C the ring runs at 5 MHz with zero input. A buffer (fdsm_buf) squares the ring's output, and two flip-flops in
fdsm_quant sample it at 20 MHz. Their XOR gives the bitstream Y, which is high when the ring changed level since the
last clock. The density of ones in Y is therefore 2·f_ring/fs, and the quantization noise is shaped to first order
because the ring accumulates phase.

The ring and its starve bias run on a rail VR of their own, which a regulator (fdsm_reg) makes from VDDA: an error
amplifier compares VR, through a 5:8 divider, with a copy of IBIAS in a res_high_po resistor and drives a
pfet_01v8_lvt pass device, with a Miller capacitor and a 7.2 pF MIM decoupling capacitor. VR is 1.58 V with typical
resistors and follows the resistor corner, as the bench's IBIAS does not. With high resistors at 1.71 V its set point
lies above the supply, and VR then sits just under VDDA, where the ring runs as it would from VDDA. The noise bench of
the CI run of commit 201fc71 read VR at the trimmed code and zero input as 1.577 V at tt, 1.695 V at ss_cold (VDDA
1.71 V), 1.452 V at ff_hot, and 1.289 to 1.711 V at the crossings of the sign-off, lowest at ss, 1.89 V, 0 C with low
resistors. The buffer takes the ring's tap on VR and restores it to VDDA levels with a cross-coupled level shifter.

fdsm_decim filters Y with a sinc2 of N = 8 followed by a sinc4 of N = 32 and gives one 27-bit word every 256 clocks
(78.125 kS/s). A word reads the mean ring frequency as f_ring = DATA/2^26 · fs/2, so a Y that is always high gives
2^26 and the trimmed centre gives about 2^25. The ring's frequency is not a straight line of the input, and a 17-point
correction table maps the words back to input volts.

fdsm_vco and fdsm_gm are drawn in Magic and extracted. fdsm_reg, fdsm_buf and fdsm_quant are schematics, and
fdsm_core is a netlist that joins the five blocks.

## Pins

### fdsm_core

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.71 to 1.89 V | transconductor, trim DAC, ring and buffer |
| VDDD | supply | same as VDDA | quantizer, joined to VDDA outside the macro |
| VSS | ground | 0 V | common ground |
| INP, INN | input | 1.0 V common mode, ±0.3 V differential full scale | monitor input |
| IBIAS | input | 5 uA drawn out of the pin, pin at 0.32 to 0.91 V | bias reference |
| CLK | input | CMOS, 20 MHz | sampling clock |
| TRIM[4:0] | input | static CMOS | trim code, 0 to 31 |
| Y | output | CMOS | bitstream, launched by the rising edge of CLK |

### fdsm_decim

| Port | Direction | Function |
|---|---|---|
| CLK | input | the 20 MHz clock of fdsm_core |
| RST_N | input | reset, active low, asserted at once and released on a rising edge of CLK through two flip-flops |
| Y | input | bitstream of fdsm_core, taken on the falling edge of CLK |
| DATA[26:0] | output | unsigned word, 0 to 2^26, updated together with VALID |
| VALID | output | high for one clock when DATA holds a new word, once every 256 clocks |

RST_N must be held low for at least 4 clocks with CLK running. The first 8 words after its release must be dropped,
because the filters are still filling. In simulation the cascade settles from the fifth word on, and the rest is margin.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDDA and VDDD | 1.71 to 1.89 V |
| Temperature | 0 to 85 C |
| Input common mode | 1.0 V |
| Differential input full scale | ±0.3 V |
| Bias current IBIAS | 5 uA, drawn out of the pin by the bias source, held within 4.75 to 5.5 uA (see Trim range) |
| Clock CLK | 20 MHz |
| Trim code | found at 27 C by the centre trim |
| Correction table | built at the supply and temperature at which the macro is used |

The IBIAS pin is the drain of a degenerated pfet diode to VDDA, so its voltage follows the supply and the threshold.
The headroom bench reads it at code 31 and ±FS at every corner and crossing of the sign-off, and it lies between
0.318 and 0.913 V, on the extracted fdsm_gm and fdsm_vco with the other blocks as schematics (`make headroom` at the
three corners, runs/headroom.txt, commit eeb346d, and `make crossings` at the five crossings, runs/crossings.txt,
commit 201fc71). The lowest voltage is found at sf, because the kit's sf corner gives pfet_01v8_lvt its highest
threshold. The bias source must keep its 5 uA with 0.318 V across it.

| Corner | Process | VDDA | Temperature | Resistors and capacitors | IBIAS pin |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | nominal | 0.625 V |
| ss_cold | ss | 1.71 V | 0 C | high | 0.376 V |
| ff_hot | ff | 1.89 V | 85 C | low | 0.913 V |
| ss_cold_hv_rhigh | ss | 1.89 V | 0 C | high | 0.554 V |
| ss_cold_hv_rlow | ss | 1.89 V | 0 C | low | 0.681 V |
| ff_hot_lv_rhigh | ff | 1.71 V | 85 C | high | 0.599 V |
| ff_hot_lv_rlow | ff | 1.71 V | 85 C | low | 0.735 V |
| sf_cold_lv_rhigh | sf | 1.71 V | 0 C | high | 0.318 V |

The results below are given at three corners of the kit.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.71 V | 0 C | high |
| ff_hot | fast | 1.89 V | 85 C | low |

## Trim procedure

### Centre trim

The trim code is chosen at 27 C with zero differential input (INP and INN at 1.0 V). The code wanted is the highest one
whose ring frequency is below 5 MHz, or the next code up where that one is nearer to 5 MHz. The search measures code 16
first and predicts the code of 5 MHz from the DAC law, the ring current being proportional to (42 + code). Each later
trial is predicted by a straight line between two measured codes, until the highest code below 5 MHz and the code
above it have both been measured; a search whose predictions do not close this bracket after four trials halves it
instead. The result is the one that a binary search from bit 4 down gives on a rising table, in two to four
measurements in place of six. The ring frequency can be read from the words as DATA/2^26 · fs/2.

`make trim` runs this search at tt with the trim bench of the sign-off configuration, on the extracted fdsm_vco with
the other blocks as schematics, and keeps its output in runs/trim.txt. On commit 201fc71 it chose code 15, which
gives 5.0118 MHz, after three measurements.

### Trim range

The trim DAC gives the ring (42 + code)/105 of the input current. The codes found with mismatch samples are listed
below, from the trim bench on the extracted fdsm_gm and fdsm_vco with the other blocks as schematics. The rows at
nominal IBIAS come from `make trim30` (30 samples a corner, runs/trim30.txt), and the rows with IBIAS 5 and 10 % off
from `make trim-range` (10 samples each, runs/trim-range.txt), both on commit 201fc71.

| Corner | IBIAS | Codes | Centre frequency |
|---|---|---|---|
| tt | 5 uA | 14 to 16 | 4.954 to 5.044 MHz |
| ss_cold | 5 uA | 26 to 29 | 4.962 to 5.035 MHz |
| ff_hot | 5 uA | 2 to 4 | 4.945 to 5.057 MHz |
| tt | 4.5 uA | 19 to 20 | 4.963 to 5.025 MHz |
| tt | 4.75 uA | 16 to 17 | 4.962 to 5.031 MHz |
| tt | 5.25 uA | 13 to 14 | 4.952 to 5.041 MHz |
| tt | 5.5 uA | 12 to 14 | 4.964 to 5.050 MHz |
| ss_cold | 4.5 uA | 31 | 4.798 to 4.889 MHz |
| ss_cold | 4.75 uA | 29 to 31 | 4.974 to 5.025 MHz |
| ss_cold | 5.25 uA | 24 to 25 | 4.974 to 5.038 MHz |
| ss_cold | 5.5 uA | 21 to 22 | 4.967 to 5.033 MHz |
| ff_hot | 4.5 uA | 7 to 8 | 4.951 to 5.050 MHz |
| ff_hot | 4.75 uA | 4 to 5 | 4.948 to 5.039 MHz |
| ff_hot | 5.25 uA | 2 to 3 | 4.953 to 5.059 MHz |
| ff_hot | 5.5 uA | 1 to 2 | 4.939 to 5.037 MHz |

At nominal IBIAS every sample lies inside the centre frequency's ±2 %, with codes 2 to 29. The sign-off holds the
codes within 2 to 29 at the three corners (row trim_code) and at the slow and fast crossings (row trim_code_crossing)
with 10 samples. The trim covers IBIAS from 5 % low to 10 % high at the three corners: every sample then trims inside
±2 % of 5 MHz. With IBIAS 10 % low, ss_cold runs out of codes, and code 31 reaches only 4.798 to 4.889 MHz. The bias
source must therefore hold IBIAS within 4.75 to 5.5 uA.

### Correction table

The table is built with the trim code set, at the supply and temperature at which the macro is used. Seventeen
equally spaced DC inputs from -0.3 to +0.3 V are applied. At each input, reset is released, the first 8 words are
dropped and the following words are averaged. The table holds the input, the mean word and the ring frequency that the
word stands for.

The SNDR rows under Results hold with a table built in this way at the corner where the part runs. The bow of the
tuning curve moves with temperature, so a table built at 27 C and used at 0 C or 85 C does not reach 52 dB.

`make table` builds the table at tt with the table bench, on the extracted fdsm_vco with the other blocks as schematics.
It searches the trim code as above, then runs each input as one transient of fdsm_core clocked at 20 MHz through the
quantizer, with the 2 us start-up left out. The bitstream is sampled on the falling clock edges and fed to fdsm_decim in
Icarus Verilog, which gives 10 words, and the mean of words 9 and 10 is kept. In the recorded run a point took 2,782 to
4,017 s of one core in ngspice (3,478 s on average), so the inputs run as parallel ngspice processes, three by default;
with six at once (`make table TABLE_JOBS=6`) the whole run took 3 h 41 min on 8 cores that it shared with the other
records and a CI run. The result is kept in runs/table.txt. The bench also prints each edge of Y that does not follow a
rising clock edge, because such an edge can lose a count.

### Applying the table

The table words rise with the input. A word w between the table words w(k) and w(k+1), taken at the inputs v(k) and
v(k+1), stands for the input

    v = v(k) + (v(k+1) - v(k)) · (w - w(k)) / (w(k+1) - w(k))

A word below the first table word or above the last one lies outside full scale.

## Results

### Rows of the specification

The table below gives the minimum, the value at tt and the maximum of each row of the sign-off specification with its
limit. It is generated by `make datasheet` from the values that signoff leaves after a run (spec/values.csv). The
values in this copy come from the whole sign-off in the CI run of commit 201fc71 on a clean clone. The rows of the
model (sndr, sndr_uncorrected, model_agreement, ideal_sqnr) come from the real-number model on block curves of the
transistor circuit. The decimator's rows come from Icarus Verilog, the flow's rows from the routed decimator, and the
others from ngspice. A row judged only on mismatch samples (centre_frequency, trim_code and the two mismatch rows) has
no nominal value at tt, and its typical column is empty. The row ideal_sqnr misses its window and is open (see the
README of the project, section Real-number model).

signoff labels a run "schematic" when any block is simulated from its schematic. In every run here, fdsm_vco and
fdsm_gm are the extracted layouts and fdsm_buf and fdsm_quant are schematics. The rows reff and ib come from a deck that
holds fdsm_gm alone, all of it extracted, which signoff labels "configured".

The sndr row is the SNDR after a correction table built at the same corner, at its own supply and temperature (see
Correction table), and sndr_uncorrected is the same capture without the table. The power row is taken at tt only, as
the specification sets it, with zero differential input and IBIAS at 5 uA, so its minimum, typical and maximum are
that one value. The power rises with the input toward +FS and with IBIAS. With IBIAS at 5.5 uA and a full-scale input
it exceeds 250 uW.

<!-- begin generated rows -->
This table was generated by tools/datasheet.py (`make datasheet`) from build/signoff/fdsm/spec/values.csv. A row that those runs left out reads "not run".

| Row | Minimum | Typical (tt) | Maximum | Limit | Unit | Netlist label |
|---|---|---|---|---|---|---|
| centre_frequency | 4.947 |  | 5.038 | 4.9 to 5.1 | MHz | schematic |
| peak_deviation | 2.004 | 2.222 | 2.381 | ≥ 1.6 | MHz | schematic |
| nonlinearity | 0.9566 | 0.9815 | 1.692 | ≤ 3 | % of span | schematic |
| input_noise | 26 | 26.27 | 31.22 | ≤ 40 | uVrms | schematic |
| sndr | 67.81 | 71.05 | 71.05 | ≥ 52 | dB | schematic |
| sndr_uncorrected | 37.96 | 42.57 | 42.57 | reported | dB | schematic |
| power | 211 | 211 | 211 | ≤ 250 | uW | schematic |
| model_agreement | 0.01621 | 0.02872 | 0.05459 | ≤ 1 | % of span | schematic |
| ideal_sqnr | 75.24 | 75.24 | 75.24 | 64 to 70 | dB | configured |
| supply_shift | 0.1953 | 0.1953 | 0.1953 | ≤ 1 (stretch) | % | schematic |
| function_typical | 2.232 | 2.232 | 2.232 | ≥ 1.6 | MHz | schematic |
| function | 2.005 | 2.232 | 2.377 | ≥ 1.6 | MHz | schematic |
| startup | 2.985 | 3.01 | 3.31 | ≤ 10 | us | schematic |
| decimator_failures | 0 | 0 | 0 | ≤ 0 | count | configured |
| decimator_compared | 1096 | 1096 | 1096 | ≥ 1000 | words | configured |
| flow_setup_slack | 15.04 | 15.04 | 15.04 | ≥ 0 | ns | configured |
| flow_hold_slack | 0.1521 | 0.1521 | 0.1521 | ≥ 0 | ns | configured |
| flow_violations | 0 | 0 | 0 | ≤ 0 | count | configured |
| dac_step | 2.494 | 2.54 | 2.704 | ≤ 3 | % | schematic |
| dac_monotonic | 1.444 | 1.461 | 1.525 | ≥ 0 | % | schematic |
| peak_deviation_mismatch | 1.987 |  | 2.021 | ≥ 1.6 | MHz | schematic |
| nonlinearity_mismatch | 0.8611 |  | 0.9978 | ≤ 3 | % of span | schematic |
| trim_code | 3 |  | 28 | 2 to 29 | code | schematic |
| overrange_high | 8.221 | 8.566 | 8.687 | ≤ 9.5 | MHz | schematic |
| overrange_low | 1.411 | 1.586 | 1.649 | ≥ 0.5 | MHz | schematic |
| input_noise_margin | 26 | 26.27 | 31.22 | ≤ 38 | uVrms | schematic |
| regulator_phase_margin | 80.42 | 80.42 | 108 | ≥ 60 | degrees | schematic |
| headroom | 138.2 |  | 138.2 | ≥ 50 | mV | schematic |
| dac_headroom | 160.6 |  | 160.6 | ≥ 50 | mV | schematic |
| reff | 66.1 | 69.44 | 74.28 | 60 to 85 | kOhm | schematic |
| ib | 20.14 | 20.27 | 20.41 | reported | uA | schematic |
| poly_noise | 1 | 1 | 1 | 0.9 to 1.1 | ratio | configured |
| flicker_exponent | 0.84 | 0.84 | 0.84 | 0.8 to 0.88 |  | configured |
| flicker_magnitude | 1.005 | 1.012 | 1.02 | 0.9 to 1.1 | ratio | configured |
| flicker_area | 3.689 | 3.731 | 3.77 | 3.4 to 4.6 | ratio | configured |
| ring_noise | 7.382 | 8.121 | 9.222 | reported | uVrms | schematic |
| path_noise | 27.03 | 27.49 | 32.55 | reported | uVrms | schematic |
<!-- end generated rows -->

### Tuning curve

![Tuning curves at tt, ss_cold and ff_hot](fdsm_tuning.png)

Figure 1 shows the ring frequency against the differential input at 17 points at each corner, after a trim at 27 C,
and the distance of each point from the line through the end points. It comes from the run recorded in
runs/tuning.txt (`make tuning`, commit 201fc71), on the extracted fdsm_gm and fdsm_vco with the other blocks as
schematics, in ngspice with the kit's models. The frequency is timed at the ring node over two whole periods. The
largest distance from the line is 0.98, 0.96 and 1.69 % of the span at tt, ss_cold and ff_hot, and the smaller side of
the deviation at full scale is 2.222, 2.004 and 2.382 MHz.

### Trim DAC

![Trim DAC steps at tt, ss_cold and ff_hot](fdsm_dac.png)

Figure 2 shows the ring frequency at zero input for every trim code at each corner's temperature and the step from
each code to the next. It comes from the run recorded in runs/dac.txt (`make dac`, commit 201fc71), on the extracted
fdsm_gm and fdsm_vco with the other blocks as schematics. Every code raises the frequency. The largest step is 2.54,
2.49 and 2.70 % at tt, ss_cold and ff_hot, always from code 0 to 1, and the smallest is 1.46, 1.44 and 1.53 %, from
code 30 to 31 at tt and ss_cold and from code 24 to 25 at ff_hot. The range runs from 3.626 to 6.507 MHz at tt, 2.900
to 5.157 MHz at ss_cold and 4.547 to 8.438 MHz at ff_hot.

### Correction table

![Correction table at tt](fdsm_table.png)

Figure 3 shows the mean word of each of the 17 inputs as a ring frequency, and its distance from the line through the
end points. It comes from the run recorded in runs/table.txt (`make table`, commit 201fc71), on the extracted fdsm_gm
and fdsm_vco with the other blocks as schematics, through the quantizer and the RTL of fdsm_decim. The trim code was 15,
and the word at zero input stands for 5.0063 MHz. The run showed 10 edges of Y away from a rising clock edge, at 8 of
the 17 inputs, where Y changed within one time step with CLK static. Each such edge can add or lose one count, so the
table is to be made again once their cause is found. The clocked transients integrate by Gear, since with trapezoidal
integration ngspice lost counts in earlier runs of this table (design notes, section "Flip-flop state flipped in the
long clocked transients").

### Layout of fdsm_vco

![Layout of fdsm_vco](fdsm_vco_layout.png)

Figure 4 shows fdsm_vco as drawn by layout/fdsm_vco.tcl in Magic, with the trim DAC's units in one common-centroid
array of 7 rows by 30 units beside the ring, inside a ring of dummy units. Every group has its share of each row
(layout/dac_array.tcl), so that a gradient or an edge effect along the rows moves every group alike. The picture is
drawn from the GDS by `make layout-png`.

### Layout of fdsm_gm

![Layout of fdsm_gm](fdsm_gm_layout.png)

Figure 5 shows fdsm_gm as drawn by layout/fdsm_gm.tcl, 215.8 by 208.8 um, so that it stands beside fdsm_vco with its
output IOUT on the right edge that faces the VCO's input. The inputs, IBIAS and the supplies leave on the left edge.
From the top, the rows hold the IBIAS mirror with its copies and the load mirrors with their copies, the resistor
pieces, the tails, and the input pair. Every group is made of identical units in common centroid: each IBIAS mirror
device is two units of 16/8, the loads and their copies four units of 20/1 each, the NMOS mirror four units of 8/8 a
side, and the tails 3, 4 and 4 units of 24/12. The input pair is 16 units of 10/4 a side, cross-coupled over two rows,
with a row of dummies above and below, a dummy at each row end and a p+ guard ring around the array. The resistor
pieces of the load, copy and NMOS mirrors, of the tails and of Rs are interleaved or placed in order between a dummy
piece at each end.

### Output spectrum

![Output spectrum at tt before and after the correction table](fdsm_spectrum.png)

Figure 6 shows the spectrum of 2^12 decimated words of a -1 dBFS sine at 1010.9 Hz, before and after the correction
table, each bin divided by the decimator's |H(f)|² and given relative to the tone. It comes from the real-number model
bench at tt in the CI run of commit 201fc71, on block curves taken from the extracted fdsm_vco and fdsm_gm at trim code
15, with the model's noise level of 26.6 uVrms. The SNDR in 19 kHz is 42.6 dB before the table, limited by the second
and third harmonics of the tuning curve, and 71.1 dB after a table built at tt. `make spectrum` records the same
bench in runs/spectrum.txt (commit 6914d65, schematic transconductor: 42.5 and 71.2 dB). The dashed line marks 19 kHz.
`make datasheet` draws this figure from the model bench's run folder, which a whole sign-off also leaves.