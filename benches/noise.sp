noise bench: input-referred noise of the transconductor loaded by the VCO

.include spice/fdsm_core.spice

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iibias ibias 0 dc 5u
ribias ibias 0 10meg

* differential input, driven at INP, through the bench source impedance
vinp inp_drive 0 dc 1.0 ac 1
rinp inp_drive inp 1k
cinp inp 0 1p
vinn inn_drive 0 dc 1.0
rinn inn_drive inn 1k
cinn inn 0 1p

* code 12, the typical trim, and the clock held low
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc {vdd}
vtrim2 trim2 0 dc {vdd}
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vclk clk_drive 0 dc 0
rclk clk_drive clk 50

xdut vdda vddd 0 inp inn ibias clk trim4 trim3 trim2 trim1 trim0 y fdsm_core
xload clk y 0 0 vddd vddd y_sampled sky130_fd_sc_hd__dfxtp_1

* the Vbn minus Vbp output carries both starve biases, which move the ring current alike
.control
noise v(xdut.xvco.x2.vbn, xdut.xvco.idac) vinp dec 20 20 19k 1
setplot noise2
let vn_uvrms = inoise_total * 1e6
print vn_uvrms
print all > noise_devices.txt
.endc
.end
