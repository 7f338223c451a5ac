# sciphase-monitor-adc

sciphase-monitor-adc is a hard macro for an optical-transceiver chip that digitizes the module's monitor voltages. It is
a first-order VCO-based frequency delta-sigma modulator on SKY130 for 1.71 to 1.89 V and 0 to 85 C. A source-degenerated
transconductor turns the differential input (0.6 Vpp at 1.0 V common mode) into a current. A binary-weighted trim DAC
scales that current, bias and signal together, and starves a five-stage ring oscillator centred at 5 MHz. Two
flip-flops sample the ring at 20 MHz and their XOR gives one bit per clock, high when the ring changed level since the
last sample. The ring accumulates phase, so the quantization noise is shaped to first order without a feedback loop.

Because the DAC multiplies the whole control current, one trim code sets the centre frequency and leaves the
modulation index at 2·Vid/(Reff·IB), which depends on the degenerated pair alone and not on the ring's capacitance,
threshold or supply. The ring and its starve bias run on a regulated rail VR (fdsm_reg), so that the trimmed centre
does not follow VDDA.

```
            IBIAS 5 uA        TRIM[4:0]                          CLK 20 MHz
                |                 |                                   |
 INP --+   +----v-----+  IB+dI  +-v---------------+   +--------+   +--v---------+
       +-->| fdsm_gm  |-------->| fdsm_vco        |-->|fdsm_buf|-->| fdsm_quant |--> Y
 INN --+   +----+-----+         | DAC x k(code),  |   +---^----+   | 2 DFF, XOR |
                |               | Vbp/Vbn, ring   |       |        +------------+
                | IBIAS    VR   +--------^--------+       |
                |    +----------+        |                |
                +--->| fdsm_reg |--------+----------------+
                     +----------+
            |<-------------------- fdsm_core (transistors) -------------------->|
```

The transconductor's tails carry 6.7 uA each, so the sum current cannot exceed 1.67 times IB and the ring stays
below fs/2 with the inputs at the rails. The trim DAC is built from one 4/16 nfet_01v8 unit, repeated 210 times as
separate devices, and gives the ring (42 + code)/105 of its input current. fdsm_vco is drawn in Magic, with the DAC's
units in one common-centroid array beside the ring, inside a ring of dummy units, and every group takes an equal share
of each row of the array. fdsm_gm is drawn too, with its input pair as a common-centroid array of identical units
inside dummies and a guard ring. The rail regulator, the buffer and the quantizer are schematics.

The decimator (sinc2 with N = 8, then sinc4 with N = 32) turns the bitstream into 27-bit words at 78.125 kS/s, and the
real-number model of the whole path is in model/. The production trim targets `make trim` and `make table` run on the
transistor circuit. The macro's datasheet, written for its user, is in doc/. signoff/pending lists what is open with
every row that it carries.

## Ports of fdsm_core

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.71 to 1.89 V | transconductor, trim DAC, ring, buffer |
| VDDD | supply | same as VDDA | quantizer, joined to VDDA outside the macro |
| VSS | ground | 0 V | common ground |
| INP, INN | input | 1.0 V common mode, ±0.3 V differential full scale | monitor input |
| IBIAS | input | 5 uA sunk | bias reference |
| CLK | input | CMOS, 20 MHz | sampling clock |
| TRIM[4:0] | input | static CMOS | trim code, 0 to 31 |
| Y | output | CMOS | bitstream, launched by the rising edge of CLK |

## Decimator

fdsm_decim (rtl/fdsm_decim.sv) is a sinc2 filter with N = 8 followed by a sinc4 filter with N = 32, both in Hogenauer
form with modular arithmetic. The sinc2 integrators are 7 bits wide and run at 20 MHz, with their combs at 2.5 MHz. The
sinc4 integrators are 27 bits wide and run at 2.5 MHz, with their combs at 78.125 kHz. Y is taken on the falling edge
of CLK, half a period after the quantizer launches it, so the macro boundary keeps half a period of setup and of hold.
A constant Y = 1 settles to DATA = 2^26.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 20 MHz clock, the same as the quantizer's |
| RST_N | input | reset, asserted asynchronously and released through two flip-flops on CLK |
| Y | input | bitstream from fdsm_quant |
| DATA[26:0] | output | decimated word, unsigned, held until the next word |
| VALID | output | high for one clock with each new word |

The bit launched at the second rising edge after RST_N rises is the first one counted. Word p (p = 1, 2, ...) appears
with VALID after the rising edge 256 p + 3 counted from the release, and its last bit is the one launched 37 edges
before. The response is 1007 input clocks long, so the first four words after reset are partial and the fifth is
settled.

The decimator bench (`make decimator`) compiles the RTL with a SystemVerilog testbench in Icarus Verilog and drives Y
as the quantizer does, 2 ns after each rising edge. The streams come from fixed seeds: random streams at densities of
0.5, 0.85 and 0.15, all ones, all zeros, alternating bits, a square wave of 2714 clocks and a first-order delta-sigma
stream of a 1 kHz sine. Every word is compared with the direct convolution of the sinc kernels in tools/decimator.py,
with zero state before the release. Each stream begins with a reset: the first is asserted with CLK stopped and
released one clock after CLK starts, and the others are asserted in the middle of a word and held for 4 to 7 clocks.
The words after each release are compared with the reference restarted there, and an unknown or high-impedance DATA or
VALID at any clock after the first release counts as a failure. tests/faults/decim_sinc2_one_bit_short.patch plants a
sinc2 section one bit short, which this bench must catch.

### Layout flow

flow/ holds the configuration of the stock OpenROAD flow scripts for fdsm_decim on sky130hd, its constraints, the hook
that repairs timing on the built clock tree, and the timing script. The constraints set CLK to 50 ns, Y arriving up to
10 ns after the rising edge, and DATA and VALID required 20 ns before the next rising edge. RST_N has a 20 ns bound and
no hold check. The flow repairs timing at the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners.

The flow bench (`make flow`) runs the flow from a clean folder under its run folder and then times the final database
at both corners with derates of 0.95 early and 1.05 late, on the flow's own extraction. It prints the worst setup and
hold slack over both corners and the sum of the detailed router's violations and the antenna violations that
check_antennas finds. A missing report or an unread number fails the bench.

## Results

Every figure below was printed by `signoff run signoff/fdsm.toml` in the CI run of commit 201fc71 on a clean clone. The
transistor rows were simulated in ngspice with the kit's models, on the extracted layouts of fdsm_gm and fdsm_vco with
the schematic regulator, buffer and quantizer. signoff labels these rows "on the schematic" because three of the five
blocks are schematics. The model rows come from the real-number model on block curves taken from the same circuit at
each corner, the decimator rows from Icarus Verilog and the flow rows from the routed decimator. The trim, deviation
and nonlinearity rows have 10 mismatch samples where the table says so, the others are nominal. The column "Ring on
VDDA" gives the same row in the CI run of 42d0688, before the ring moved to its regulated rail.

| Row | Limit | tt | ss_cold | ff_hot | Ring on VDDA (tt, ss_cold, ff_hot) | Margin on the limit | Bench |
|---|---|---|---|---|---|---|---|
| Centre frequency after trim, 27 C, 10 samples | 4.9 to 5.1 MHz | 4.956 to 5.038 | 4.962 to 5.035 | 4.947 to 5.038 | 4.956 to 5.040, 4.975 to 5.033, 4.949 to 5.044 | 0.94 % of fc | trim |
| Trim code found, 10 samples | 2 to 29 | 14 to 16 | 27 to 28 | 3 to 4 | 13 to 15, 22 to 24, 9 to 10 | 1 code | trim |
| Peak deviation at full scale | ≥ 1.6 MHz | 2.222 | 2.004 | 2.381 | 2.153, 1.772, 2.381 | 25.3 % | tuning |
| Peak deviation, 10 samples | ≥ 1.6 MHz | | 1.987 to 2.021 | | 1.750 to 1.782 at ss_cold | 24.2 % | tuning |
| Nonlinearity, 17 points | ≤ 3 % of span | 0.98 | 0.96 | 1.69 | 0.96, 1.96, 1.83 | 44 % | tuning |
| Nonlinearity, 10 samples | ≤ 3 % of span | | 0.86 to 1.00 | | 1.83 to 2.15 at ss_cold | 67 % | tuning |
| Input-referred noise, 20 Hz to 19 kHz, at the trimmed code | ≤ 40 uVrms | 26.3 | 26.0 | 31.2 | 25.3, 25.6, 26.2 | 22 % | noise |
| The same, held 5 % inside the specification | ≤ 38 uVrms | 26.3 | 26.0 | 31.2 | 25.3, 25.6, 26.2 | 18 % | noise |
| The rail's share of it, referred through the ring's slope against VR | printed | 7.1 | 2.4 | 16.3 | | | noise |
| SNDR after a correction table built at the corner (model) | ≥ 52 dB | 71.05 | 69.80 | 67.81 | 71.12, 68.47, 67.72 | 15.8 dB | model |
| SNDR before the correction table (model, stretch) | printed | 42.57 | 42.54 | 37.96 | 42.44, 36.35, 37.06 | | model |
| Power, analog path and quantizer, zero input, IBIAS 5 uA | ≤ 250 uW | 211.0 | | | 179.7 | 16 % | power |
| Regulator current from VDDA, of which handed on to VR | printed | 52.0, 34.4 uA | | | | | power |
| Model against the transistor curve, worst of 17 | ≤ 1 % of span | 0.029 | 0.016 | 0.055 | 0.027, 0.089, 0.053 | 95 % | agreement |
| Ideal SQNR, farthest of twelve from 67 dB (model) | 64 to 70 dB | 75.24 (unmet) | | | 75.24 | | ideal |
| Supply shift of the trimmed centre (stretch) | ≤ 1 % | 0.20 | | | 3.87 (unmet) | 80 % | supply |
| Regulator phase margin, ring as load, worst of three loads | ≥ 60 degrees | 80.4 | 108.0 | 81.8 | | 34 % | stability |
| Whole circuit, deviation from the bitstream, 200 clocks | ≥ 1.6 MHz | 2.232 | 2.005 | 2.377 | 2.158, 1.773, 2.379 | 25.3 % | system |
| Start-up at code 0 and -FS | ≤ 10 us | 3.01 | 3.31 | 2.98 | 3.12, 3.45, 2.84 | 67 % | startup |
| Decimator: mismatched words and unknown outputs | 0 | 0 | | | 0 | | decimator |
| Decimator: words compared | ≥ 1000 | 1096 | | | 1096 | 9.6 % | decimator |
| Flow: worst setup slack, slow and fast, 5 % derate | ≥ 0 ns | 15.04 | | | 15.04 | | flow |
| Flow: worst hold slack, slow and fast, 5 % derate | ≥ 0 ns | 0.152 | | | 0.152 | | flow |
| Flow: routing and antenna violations | 0 | 0 | | | 0 | | flow |
| Largest step between adjacent trim codes | ≤ 3 % | 2.54 | 2.49 | 2.70 | 2.49, 2.30, 2.71 | 9.9 % | dac |
| Smallest step between adjacent trim codes | ≥ 0 % | 1.46 | 1.44 | 1.53 | 1.40, 1.29, 1.56 | monotonic | dac |
| Highest ring frequency, inputs at the rails | ≤ 9.5 MHz | 8.57 | 8.22 | 8.69 | 8.33, 7.58, 8.74 | 8.6 % | overrange |
| Lowest ring frequency, inputs at the rails | ≥ 0.5 MHz | 1.59 | 1.65 | 1.41 | 1.61, 1.79, 1.44 | 182 % | overrange |
| Smallest Vds - Vdsat, code 31, ±FS | ≥ 50 mV | | 138 | | 134 at ss_cold | 176 % | headroom |
| Smallest Vds - Vdsat of the DAC, code 31, ±FS | ≥ 50 mV | | 161 | | 98 at ss_cold | 221 % | headroom |
| Effective degeneration Reff | 60 to 85 kOhm | 69.4 | 74.3 | 66.1 | 69.4, 74.3, 66.1 | 10 % | gmsweep |
| Starve-device noise of the ring, estimate | printed | 8.1 | 7.4 | 9.2 uVrms | 13.9, 12.9, 13.8 | | noise |
| Transconductor and ring noise in power | printed | 27.5 | 27.0 | 32.6 uVrms | 28.8, 28.7, 29.6 | | noise |
| Flicker of a lone nfet_01v8 over BSIM4 with the kit's NOIA | 0.9 to 1.1 | 1.012 | 1.020 | 1.005 | 1.012, 1.020, 1.005 | | devnoise |

The SNDR rows hold with a correction table built at the corner's own supply and temperature, as the model bench builds
it. A table built at 27 C and used at 0 C or 85 C does not reach 52 dB (datasheet, section "Correction table"). The
power row is taken at zero input with IBIAS at 5 uA. The power rises with the input toward +FS and with IBIAS, and with
IBIAS at 5.5 uA and a full-scale input it exceeds 250 uW.

The deviation on the bitstream is read from 200 clocks a point by the slope of the running count of Y, a least-squares
line that also reads the fraction of a change that the pattern of ones shows (tools/bitstream.py). A density of the same
clocks would be quantized to 50 kHz. Against 400 clocks the deviation moved by 0.005, 0.0002 and 0.0003 MHz at tt,
ss_cold and ff_hot, well under a quarter of each row's margin (`make record-system`, runs/record-system.txt, commit
201fc71). The 50 clocks that the bench read before are too few at ss_cold, where the zero-input ring runs 138 kHz below
fs/4 and the pattern of ones repeats only every 72 clocks (design notes, "Whole-circuit deviation read low at ss_cold
over 50 clocks"). The margin of the centre frequency is the distance of the worst sample from the nearer limit. The
supply stretch row is met on the regulated rail: the trimmed centre moves 0.20 % across 1.71 to 1.89 V at tt, where it
moved 3.87 % with the ring on VDDA (design notes, "Supply shift"). The ideal SQNR row is unmet and on the pending list
with its analysis and three recorded attempts, described under "Real-number model".

The worst setup path of the flow is Y into its falling-edge flip-flop. The worst hold figure is the removal check of a
sinc4 register against the release of the synchronised reset, at the fast corner.

The same CI run caught every planted fault: the Id2 copy's gate on D1 (row reff, 6831 kOhm at tt), the sinc2 section one
bit short (row decimator_failures), the first piece of Rs ending on S2 (row sndr) and two layout faults, each refused by
LVS: in signoff/vco.toml a DAC group strap swapped, and in signoff/gm.toml the sources of the M1 units strapped to RS_1,
between the first and second piece of Rs. The two circuit faults carry their slip in the schematic and the layout of
fdsm_gm alike, since the benches simulate the extracted block. The Rs fault reads 49.29, 48.44 and 51.14 dB after the
table at tt, ss_cold and ff_hot.

That CI run, on 8 cores with nothing else running and an empty HOME, exited 0 in 20 min 57 s with 126.2 min of CPU
(123 min 54 s user, 2 min 18 s system, as /usr/bin/time gave them for the whole .ci/run), within the budget of
30 minutes and 160 CPU minutes. runs/ci-profile.txt holds its profile, written by tools/profile.py from signoff's run
folders: each job's wall time and simulator runs. Its longest jobs were the system bench (13 min 18 s at ss_cold, three
clocked transients of 10.3 us) and the flow (3 min 34 s). Of 9491 s of job time, the system bench took
2358 s, the tuning bench 1435 s, the trim searches 1396 s in signoff/fdsm.toml and 1101 s in signoff/crossings.toml,
the model and agreement benches 438 s each and the DAC bench 408 s. The CI run of 42d0688, with the ring on VDDA, took
19 min 17 s and 112.1 min of CPU on the same machine. `make main` on a fresh clone of eeb346d, run as
`env -i PATH=$PATH HOME=$(mktemp -d) TERM=dumb make main`, passed in 8 min 24 s while six ngspice runs of `make
table` held six of the eight cores; it has not been timed on a quiet machine on the regulated rail (5 min 12 s on
42d0688 with the ring on VDDA).

The CI run of 71006a2, whose circuits, benches and configurations are those of 201fc71, ran the same 123 jobs and 1066
simulator runs and ended with the same verdicts, and the datasheet's table of rows that it generated is the same. It
took 46 min 13 s and 252.9 min of CPU (15010 s user, 165 s system), over the budget of 30 minutes and 160 CPU
minutes, on the same kind of 8-core machine with an empty HOME and nothing else running. Every job of a minute or more
took 1.42 to 2.59 times as long as in the run of 201fc71 (1.76 in the median), the flow among them, so the machine ran
the same work more slowly. runs/ci-profile-71006a2.txt holds its profile. Its longest job was the system bench at
ss_cold, 32 min 46 s. Every bench's time-out is more than twice its longest job in that run: 30 minutes by default
and for the flow (5 min 53 s), and 70 minutes for the system bench.

The drawn fdsm_vco alone is signed off by `signoff run signoff/vco.toml`: zero DRC errors in KLayout and Magic, an LVS
match, extraction, and its row, the ring trimmed to 4.9 to 5.1 MHz at 27 C with 20 uA fed to its input. The same CI
run trimmed it to 4.964 MHz at code 15 (tt), 4.984 MHz at code 26 (ss_cold) and 5.051 MHz at code 8 (ff_hot), with VR
held at 1.58 V. The layout is shown in doc/fdsm_vco_layout.png.

The drawn fdsm_gm is signed off by `signoff run signoff/gm.toml` in the same way, with its row gm_input_noise: the
input-referred noise of fdsm_gm alone, 20 Hz to 19 kHz, at most 40 uVrms. The gm bench trims fdsm_core at 27 C, runs
.noise of the core from INP at the corner's temperature, and sums in power the input-referred noise of the
transconductor's devices alone. The configuration lists the drawn fdsm_vco beside fdsm_gm, so that the transconductor
is loaded by the extracted VCO at the code that the noise bench also finds, and the VCO's DRC and LVS run there a
second time. The same CI run read 17.00, 16.97 and 17.61 uVrms at codes 15, 27 and 3, of 26.27, 26.00 and 31.22
uVrms for the whole path. fdsm_gm is 215.8 by 208.8 um (0.045 mm²), with 2.12 pF of extracted wiring, and its
layout is shown in doc/fdsm_gm_layout.png: the input pair as 16 units of 10/4 a side, cross-coupled over two rows
with dummies on every side and a p+ guard ring, every mirror and the tails as identical units in common-centroid
rows, and the resistor pieces interleaved between dummy pieces. Its output IOUT leaves on the right edge, which will
face fdsm_vco, and the block is 12.9 um lower than the VCO. layout/fdsm_gm.tcl and layout/fdsm_vco.tcl share their
drawing primitives and row routing in layout/primitives.tcl.

Runs too long for CI are kept in runs/. `make trim30` ran the trim bench with 30 mismatch samples a corner on the
extracted VCO (runs/trim30.txt, commit 201fc71): codes 14 to 16 at tt, 26 to 29 at ss_cold and 2 to 4 at ff_hot, with
every sample inside 4.945 to 5.057 MHz. `make supply` ran the supply bench with 10 mismatch samples at tt, ss and ff,
each at 27 C (runs/supply.txt, commit 201fc71): the trimmed centre moves by 0.192 to 0.212 % at tt, 0.159 to 0.419 % at
ss and 0.175 to 0.199 % at ff across 1.71 to 1.89 V. `make trim-range` trims the three corners with IBIAS 5 and 10 % low
and high, 10 samples each (runs/trim-range.txt, commit 201fc71), and the datasheet lists its codes. The trim covers
IBIAS from 5 % low to 10 % high at every corner. With IBIAS 10 % low ss_cold runs out of codes, and code 31 reaches only
4.798 to 4.889 MHz, so the datasheet asks for IBIAS within 4.75 to 5.5 uA. `make timestep` shows that halving the
largest time step of a ring run from 1.5 to 0.75 ns moves the trimmed centre at tt from 5.0118 to 5.0137 MHz, 0.04 %
(runs/timestep.txt, extracted VCO, commit 201fc71).

`make crossings` runs each block's shortest bench at ss, 1.89 V, 0 C and at ff, 1.71 V, 85 C, each with the passives
high and low, at sf, 1.71 V, 0 C with the passives high, and the trim with 10 mismatch samples at each
(runs/crossings.txt, commit 201fc71, on the extracted fdsm_gm and fdsm_vco). Five cases found there are rows of
signoff/crossings.toml: the ring's Vbn copy at ff, 1.71 V, 85 C with high resistors (row headroom_crossing, 111.7 mV
now), the trim range at the slow and fast crossings (row trim_code_crossing, codes 27 to 28 and 3 to 4 now), the input
noise at the crossings (row input_noise_crossing, at most 31.2 uVrms now), the DAC copy at sf and the DAC base at ss,
1.89 V, 0 C with low resistors, where VR is lowest at 1.29 V (row dac_headroom_crossing, 109.5 and 64.3 mV now), and the
tuning curve at that low-rail crossing (row nonlinearity_crossing, 2.50 % of span now). Every block met its rows at
every crossing: the ring's bias devices kept at least 93.4 mV of headroom and the DAC 64.3 mV, Reff read 60.2 to 81.7
kOhm, the ring ran at 1.44 to 8.92 MHz with the inputs at the rails, start-up took at most 3.46 us, the deviation was at
least 1.98 MHz, the nonlinearity at most 2.50 % of span, and the trim found codes 3 to 28.

## Real-number model

The model in model/ (top fdsm_model) runs the whole path in Verilator, one clock of 50 ns at a time, on block curves
taken from the transistor circuit at the corner. It instantiates fdsm_decim from rtl/fdsm_decim.sv. tools/model.py
compiles it once for its sources and Verilator version and keeps the program under build/model. At each clock:

- the input is vin = dc + amplitude·sin(2π·frequency·n/fs) + noise;
- the transconductor's curve gives i = I_gm(vin), and the VCO's curve gives the ring frequency f_vco(i), both by
  linear interpolation;
- the ring phase, in periods, advances by f_vco/fs, and the ring's tap is the parity of floor(2·phase);
- flip-flop 1 takes the tap on the rising edge, flip-flop 2 takes flip-flop 1, and Y is their XOR.

Both flip-flops start low, and RST_N is held low for the first 8 clocks with CLK running. An input outside a curve,
a ring frequency outside 0 to fs/2 or a garbled curve file stops the run with an error.

| File | Block |
|---|---|
| fdsm_model.sv | clock, reset, the blocks below, fdsm_decim and the word file |
| fdsm_source.sv | input and its noise |
| fdsm_curve.sv | one curve, read from a two-column text file (I_gm and f_vco) |
| fdsm_ring_model.sv | phase accumulator and tap |
| fdsm_quant_model.sv | the two flip-flops and the XOR |

| Plusarg | Meaning |
|---|---|
| +gm=FILE | transconductor curve: differential input in V, current in A |
| +vco=FILE | VCO curve: current at the VCO pin in A, ring frequency in Hz |
| +dc, +amplitude, +frequency | input level and sine in V and Hz |
| +noise_uvrms, +seed | noise level in 20 Hz to 19 kHz in uVrms, and its seed |
| +phase | start phase of the ring in periods, 0 to 1 |
| +words, +out | number of decimated words and the file that receives them, one a line from the first after reset |

The noise is a seeded white Gaussian sequence at the input, with sigma = vn·sqrt(fs/(2·18.98 kHz)) per clock, so that
its power in 20 Hz to 19 kHz is vn². The level vn is the transconductor's input noise (as the noise bench takes it)
summed in power with the ring's starve-device estimate (as the noise bench makes it), both at the corner's trim
code. Note that the noise is white in the model, and the flicker shape of the transistor noise is not reproduced.

tools/blocks.py takes the block curves at the corner and trim code. The transconductor's curve is a DC sweep of fdsm_gm
loaded by fdsm_vco from -0.3375 to +0.3375 V in 12.5 mV steps, read through a 0 V source in series with the VCO input.
The VCO's curve has 9 points from 2 % below to 2 % above the transconductor's current range. At each point a current
source feeds fdsm_core without its transconductor (the VCO with fdsm_buf, fdsm_quant and the wire loads), and the ring
frequency is timed at the ring node as in the tuning bench. Each point is keyed to the current read by a 0 V source in
series with the VCO pin, because a shunt at the pin takes part of the source's current, and that current is averaged
over the timed periods. `make record-curves` ran the model and agreement benches with 5 and with 9 VCO points at the
three corners. With the ring on VDDA (commit d99ca61) 5 points read the agreement at ss_cold at 0.33 % of span against
0.089 %, a move of more than a quarter of its margin, so the curve keeps 9 points. On the regulated rail
(runs/record-curves.txt, commit 201fc71) 5 points read at most 0.164 % against 0.055 % at ff_hot, and moved the model's
SNDR there from 67.8 to 69.8 dB. Each timing transient holds 3.1 periods of a frequency guess after the 150 ns settle
time and is timed over two whole periods, as every ring bench in tools/bench.py does. A VCO point guesses 0.8 of the
trimmed centre scaled by its feed current, and a whole-path point 0.9 of the model's frequency there, run again twice as
long if it holds fewer than two whole periods.

tools/spectrum.py gives the SNDR in 19 kHz of 2^12 decimated words after the first 8, with a rectangular window and
the tone on a coherent bin (bin 53, 1010.9 Hz). Each bin is divided by the decimator's |H(f)|² before the sums, and the
figure without that division is given beside it. tools/table.py builds the 17-point correction table from the mean of
the words after the first 8 at 17 DC inputs from -0.3 to +0.3 V (120 words a point), and corrects a word by
piecewise-linear interpolation from word to input.

| Bench | What it runs | Figures |
|---|---|---|
| model | trim search, block curves, noise level, the table from the model at 17 DC inputs, then a -1 dBFS sine | sndr_db (after the table), sndr_raw_db (before it), sndr_from_word8_db, sndr_from_word16_db |
| agreement | trim search, block curves, fdsm_core at the 17 inputs of the tuning bench, the model at the same inputs without noise | error at each point, error_pct (worst, in % of the transistor span) |
| ideal | linear curves with fd = 1.6 MHz, no noise, -1 dBFS, fc of 4.9, 5.0 and 5.1 MHz with start phases of 0, 1/8, 1/4 and 3/8 of a period | the twelve SQNRs, their minimum, median and maximum, sqnr_db |

The ideal bench reports as sqnr_db the one of its twelve results farthest from 67 dB, and of two at equal distance the
lower one. The start phases cover half a period because Y depends on the phase modulo half a period.

The model's rows are in the Results table above. The model bench prints the SNDR of the captures from word 8 and
from word 16 (design-review finding 6), and in the CI run of 42d0688 they agree within 0.01 dB at every corner. The
model's noise level there is 28.8, 28.7 and 29.6 uVrms at tt, ss_cold and ff_hot.

The twelve ideal results of that run span 69.26 to 75.24 dB with a median of 72.32 dB, against 67.3 dB from equation 2
of "Low-power Sensor Interfacing and MEMS for Wireless Sensor Networks" (section 3). With fc near fs/4 the quantization
error of the noiseless first-order FDSM forms a pattern above the band instead of white noise, and the model's words
match a difference equation bit for bit (tests/test_model.py). Three attempts are recorded by `make ideal-attempts`,
each in its own file with its command and commit: the row's own record (runs/ideal-attempt-1.txt), a record four
times longer (runs/ideal-attempt-2.txt) and the tones on the coherent bins either side of 1 kHz at both lengths
(runs/ideal-attempt-3.txt). A record four times longer gave 72.80 dB, and the tones on the coherent bins either side of
1 kHz gave 72.34 and 72.52 dB with 2^12 words and 73.50 and 73.89 dB with 2^14. The medians lay at 72.2 to 72.4 dB in
every case. No dither or detuning is applied, so the row stays unmet with 72.34 dB as its best figure.

## Production trim

`make trim` runs the centre trim at tt and 27 C on the transistor circuit and keeps its output in runs/trim.txt. Its run
on commit 201fc71 chose code 15 at 5.0118 MHz in three ring runs, with the 1.5 ns largest step and two timed periods at
the ring node. `make table` builds the 17-point correction table at tt: the trim search, then 17 DC inputs from -0.3 to
+0.3 V, each a transient of fdsm_core clocked through the quantizer, whose bitstream runs through fdsm_decim in Icarus,
with the first 8 words dropped and words 9 and 10 averaged. A point costs about an hour of one core with both drawn
blocks extracted, so the points run as parallel ngspice processes (TABLE_JOBS, 3 by default). Its run on commit 201fc71
with six at once (runs/table.txt) took 3 h 41 min on 8 cores, shared with other runs, and spans 2.771 MHz at -0.3 V to
7.273 MHz at +0.3 V at trim code 15, with 5.0063 MHz at zero input. It showed 10 late edges of Y at 8 of the 17 inputs,
where Y changed within one time step with CLK static, and the table stays on the pending list until their cause is found
(design notes, "Late edges of Y in the table on the regulated rail"). The run on dbc8e36, with the ring on VDDA and the
schematic transconductor, showed none. Clocked transients integrate by Gear, because with trapezoidal integration
ngspice took a flip-flop latch to its other state within one long time step and counts were lost, in the first table run
(a7e6abc) and again in a run with finely drawn clock edges (runs/table-fine-edges.txt, 970de4d) (design notes,
"Flip-flop state flipped in the long clocked transients").

The datasheet (doc/datasheet.md) describes the production procedure for the macro's user, with its plots and a table
of every row generated from a sign-off's values by `make datasheet`.

## Tools

The project needs the SKY130 kit (sky130A under $PDK_ROOT), ngspice with its shared library (libngspice), xschem, Magic,
netgen, KLayout, Icarus Verilog (iverilog and vvp), Verilator 5 with a C++ compiler, Yosys, OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME, GNU make, tclsh (for the tests of the DAC array's assignment), Python 3 with
numpy, pytest and matplotlib, and `signoff`, the project's sign-off command. `signoff run signoff/fdsm.toml` judges
every row of the locked specification at every corner. Its last line gives the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

The Makefile gives PDK_ROOT (/opt/pdk), PDK (sky130A) and FLOW_HOME (/opt/orfs/flow) their defaults where the
environment has none, and exports them to every tool that it starts. Magic's start-up file otherwise looks for a kit
under HOME. `make main` therefore runs from an empty environment with only PATH, HOME and TERM set: `env -i
PATH=$PATH HOME=$(mktemp -d) TERM=dumb make main` on a fresh clone with these exports passed in 5 min 8 s, with the ring
still on VDDA.

## Use

On a fresh machine with the kit and the tools above, two commands do all the set-up:

```
make main     # trim, then the whole circuit at -FS, 0 and +FS through the quantizer, at tt, the three at once
make test     # unit tests of the measurement code
```

Other targets:

| Target | What it does |
|---|---|
| netlists | writes the leaf netlists from xschem into build/netlist |
| layout | draws fdsm_vco and fdsm_gm with layout/fdsm_vco.tcl and layout/fdsm_gm.tcl in Magic into build/gds/ |
| layout-png | draws doc/fdsm_vco_layout.png and doc/fdsm_gm_layout.png from those GDS files with the klayout module of $PYTHON_EXE |
| sim | runs one bench at one corner (`make sim BENCH=tuning CORNER=ss_cold`) |
| decimator | runs the decimator bench in Icarus Verilog |
| flow | runs the decimator through the OpenROAD flow and times the result |
| signoff | runs the whole sign-off of signoff/fdsm.toml |
| trim-range | trims tt, ss_cold and ff_hot with IBIAS 10 % low and high and 10 mismatch samples, kept in runs/trim-range.txt |
| trim30 | trims with 30 mismatch samples at each corner, kept in runs/trim30.txt |
| timestep | trims tt with the 1.5 ns largest step and with half of it, kept in runs/timestep.txt |
| record-length | runs tuning, system and power with their shortened records and with records twice as long or more, kept in runs/record-tuning.txt, runs/record-system.txt and runs/record-power.txt, and record-curves |
| record-curves | runs the model and agreement benches with VCO curves of 5 and 9 points, kept in runs/record-curves.txt |
| crossings | runs each block's shortest bench at the five crossings, kept in runs/crossings.txt |
| supply | trims tt, ss_cold and ff_hot at 1.8 V and reads the centre at 1.71 and 1.89 V, 27 C, with 10 mismatch samples, kept in runs/supply.txt |
| supply-split | splits the supply shift of the trimmed centre at tt between the transconductor, the DAC and the ring on their schematics, kept in runs/supply-split.txt |
| trim | production centre trim at tt, kept in runs/trim.txt |
| table | production correction table at tt, 17 inputs through the quantizer and fdsm_decim, kept in runs/table.txt; TABLE_JOBS=N sets the parallel ngspice runs (3) |
| tuning | tuning curves at tt, ss_cold and ff_hot, kept in runs/tuning.txt |
| dac | trim DAC codes at tt, ss_cold and ff_hot, kept in runs/dac.txt |
| spectrum | runs the model bench at tt for the datasheet's output spectrum, kept in runs/spectrum.txt |
| ideal-attempts | runs the ideal bench's three recorded attempts, kept in runs/ideal-attempt-1.txt to -3.txt |
| datasheet | draws the datasheet's plots from runs/ and the model bench's run (SPECTRUM_RUN) and writes its table of rows from a signoff values.csv (VALUES=FILES) |

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols: fdsm_gm, fdsm_reg, fdsm_vco (fdsm_dac, fdsm_ring, fdsm_stage), fdsm_buf, fdsm_quant |
| spice/ | fdsm_core, the hand-written top |
| rtl/ | fdsm_decim, the decimator in SystemVerilog |
| layout/ | the Magic scripts that draw fdsm_vco and fdsm_gm, the drawing primitives and row routing that they share (primitives.tcl), the DAC array's assignment, and the script of the pictures |
| model/ | the real-number SystemVerilog model of the whole path |
| flow/ | the decimator's OpenROAD flow configuration, constraints, timing repair hook and timing script |
| benches/ | ngspice decks, command benches and the decimator's testbench |
| tools/ | measurement code: waveforms, bitstream density, trim search, curve figures, noise, operating points, bench plumbing, block curves, model runs, spectra, correction table, the decimator's reference and Icarus runner, the flow's report readers, readers of recorded runs, the datasheet's table |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | fdsm.toml, vco.toml and gm.toml with their locked limits, crossings.toml, pending |
| doc/ | datasheet with its plots and their scripts (doc/plots/), design review table, design notes and the layout picture |
| runs/ | recorded results of runs that are too long for CI |
