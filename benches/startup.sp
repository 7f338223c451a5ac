startup bench: ring oscillation after the supply ramp, lowest trim code, input at -FS

.include spice/fdsm_core.spice

* supplies and bias ramp up together in 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
iibias ibias 0 pwl(0 0 1u 5u)
ribias ibias 0 10meg

* input at -FS through the bench source impedance
vinp inp_drive 0 dc 0.85
rinp inp_drive inp 1k
cinp inp 0 1p
vinn inn_drive 0 dc 1.15
rinn inn_drive inn 1k
cinn inn 0 1p

* code 0, clock running
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vclk clk_drive 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_drive clk 50

xdut vdda vddd 0 inp inn ibias clk trim4 trim3 trim2 trim1 trim0 y fdsm_core
xload clk y 0 0 vddd vddd y_sampled sky130_fd_sc_hd__dfxtp_1

* KLU solves this transient faster than the default solver, with the same waveform; the start does not hang on the
* flip-flops, so the default charge tolerance gives the same start time (2.7405 against 2.7406 us at tt)
.option klu
.tran 10n 11u 0 1n
* the third full swing at the buffer output counts as running; the record ends 1 us past the 10 us limit
.meas tran start_s when v(xdut.d)={vdd/2} rise=3
.meas tran start_us param='start_s*1e6'
.end
