# sciphase-monitor-adc

sciphase-monitor-adc is a hard macro for an optical-transceiver chip that digitizes the module's monitor voltages. It is
a first-order VCO-based frequency delta-sigma modulator on SKY130 for 1.71 to 1.89 V and 0 to 85 C. A source-degenerated
transconductor turns the differential input (0.6 Vpp at 1.0 V common mode) into a current. A binary-weighted trim DAC
scales that current, bias and signal together, and starves a five-stage ring oscillator centred at 5 MHz. Two
flip-flops sample the ring at 20 MHz and their XOR gives one bit per clock, high when the ring changed level since the
last sample. The ring accumulates phase, so the quantization noise is shaped to first order without a feedback loop.

Because the DAC multiplies the whole control current, one trim code sets the centre frequency and leaves the
modulation index at 2·Vid/(Reff·IB), which depends on the degenerated pair alone and not on the ring's capacitance,
threshold or supply.

```
            IBIAS 5 uA        TRIM[4:0]                          CLK 20 MHz
                |                 |                                   |
 INP --+   +----v-----+  IB+dI  +-v---------------+   +--------+   +--v---------+
       +-->| fdsm_gm  |-------->| fdsm_vco        |-->|fdsm_buf|-->| fdsm_quant |--> Y
 INN --+   +----------+         | DAC x k(code),  |   +--------+   | 2 DFF, XOR |
                                | Vbp/Vbn, ring   |                +------------+
                                +-----------------+
            |<-------------------- fdsm_core (transistors) -------------------->|
```

The decimator (sinc2 with N = 8, then sinc4 with N = 32, 78.125 kS/s), the real-number model, the production trim
targets and the drawn fdsm_vco are not built yet. signoff/pending lists them with every row that they carry.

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

## Results

Every figure below comes from the schematic netlists (xschem leaves under spice/fdsm_core.spice) simulated in ngspice
with the kit's models, and was printed by `signoff sim signoff/fdsm.toml BENCH --corner CORNER` on this design. None
comes from an extracted layout or from the model, which do not exist yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Centre frequency after trim, 27 C, 10 mismatch samples a corner | 4.9 to 5.1 MHz | 4.94 to 5.05 MHz over all 30 samples, codes 7 to 24 | | | trim |
| Peak deviation at full scale | ≥ 1.6 MHz | 2.08 MHz | 1.63 MHz | 2.30 MHz | tuning |
| Nonlinearity, 17 points | ≤ 3% of span | 0.45% | 2.58% | 1.96% | tuning |
| Input-referred noise, 20 Hz to 19 kHz | ≤ 40 uVrms | 36.2 uVrms | 37.2 uVrms | 36.2 uVrms | noise |
| Power, analog path and quantizer | ≤ 250 uW | 184 uW | | | power |
| Whole circuit, deviation read from the bitstream | ≥ 1.6 MHz | 2.10 MHz | 1.63 MHz | 2.35 MHz | system |
| Start-up at code 0 and -FS | ≤ 10 us | 1.55 us | 1.66 us | 1.48 us | startup |
| Highest ring frequency, inputs at the rails | ≤ 9.5 MHz | 8.89 MHz | 7.48 MHz | 9.47 MHz | overrange |
| Lowest ring frequency, inputs at the rails | ≥ 0.5 MHz | 0.99 MHz | 1.40 MHz | 0.84 MHz | overrange |
| Smallest Vds - Vdsat, code 31, ±FS | ≥ 50 mV | | 81 mV | | headroom |
| Effective degeneration Reff | printed | 72.4 kOhm | 78.7 kOhm | 67.7 kOhm | gmsweep |
| Supply shift of the trimmed centre (stretch) | ≤ 1% | 3.7% (unmet) | | | supply |

The trim and system rows come from `signoff run signoff/fdsm.toml` (7 min 49 s on 8 cores), the others from `signoff
sim` of their bench at the corners shown. Two margins are thin: the deviation at ss_cold and the ring ceiling at ff_hot.

The report of `signoff run` (build/signoff/fdsm/report.json) holds every figure with its corner and sample. The supply
stretch row is unmet: the ring's frequency at a fixed current falls as
1/VDD, and no regulator is planned.

## Tools

The project needs the SKY130 kit (sky130A under $PDK_ROOT), ngspice, xschem, GNU make, Python 3 with numpy and pytest,
and `signoff`, the project's sign-off command. `signoff run signoff/fdsm.toml` judges every row of the locked
specification at every corner. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending.

## Use

On a fresh machine with the kit and the tools above, two commands do all the set-up:

```
make main     # trim, then the whole circuit at -FS, 0 and +FS through the quantizer, at tt
make test     # unit tests of the measurement code
```

Other targets: `make netlists` writes the leaf netlists from xschem into build/netlist, `make sim BENCH=tuning
CORNER=ss_cold` runs one bench at one corner, `make signoff` runs the whole sign-off, and `make trim-range` trims the
typical corner with IBIAS 25% low and high and keeps the result in runs/trim_range.txt.

## Layout of the repository

| Folder | Content |
|---|---|
| xschem/ | leaf schematics and symbols: fdsm_gm, fdsm_vco (fdsm_dac, fdsm_ring, fdsm_stage), fdsm_buf, fdsm_quant |
| spice/ | fdsm_core, the hand-written top |
| benches/ | ngspice decks and command benches |
| tools/ | measurement code: waveforms, bitstream density, trim search, curve figures, bench plumbing |
| tests/ | unit tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | fdsm.toml, the locked fdsm.limits.toml, pending |
| doc/ | design review table and design notes |
| runs/ | recorded results of runs that are too long for CI |
