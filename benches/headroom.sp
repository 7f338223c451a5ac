headroom bench: smallest Vds - Vdsat of the saturated devices at both ends of the input range

.include spice/fdsm_core.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iibias ibias 0 dc 5u
ribias ibias 0 10meg

* -FS first: INP at 0.85 V, INN at 1.15 V
vinp inp_drive 0 dc 0.85
rinp inp_drive inp 1k
cinp inp 0 1p
vinn inn_drive 0 dc 1.15
rinn inn_drive inn 1k
cinn inn 0 1p

* code 31 draws the most DAC current
vtrim4 trim4 0 dc {vdd}
vtrim3 trim3 0 dc {vdd}
vtrim2 trim2 0 dc {vdd}
vtrim1 trim1 0 dc {vdd}
vtrim0 trim0 0 dc {vdd}
vclk clk_drive 0 dc 0
rclk clk_drive clk 50

xdut vdda vddd 0 inp inn ibias clk trim4 trim3 trim2 trim1 trim0 y fdsm_core
xload clk y 0 0 vddd vddd y_sampled sky130_fd_sc_hd__dfxtp_1

.control
op
echo at -FS
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xmt1.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm tail 1:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xmt2.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm tail 2:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm pair 1:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm pair 2:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo IB unit:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo Id1 copy:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo Id2 copy:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xmm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo Id2 mirror out:
print headroom_mv
* the DAC units have bracketed names, which a vector expression cannot reach, so show writes the first unit of each
* group for the post script; the units of a group share their nets and, without mismatch, their operating point
show m.xdut.xvco.x1.xmbase[0].msky130_fd_pr__nfet_01v8 : vds vdsat > dac_base_minus.txt
show m.xdut.xvco.x1.xmcopy[0].msky130_fd_pr__nfet_01v8 : vds vdsat > dac_copy_minus.txt
show m.xdut.xvco.x1.xmg4[0].msky130_fd_pr__nfet_01v8 : vds vdsat > dac_group_minus.txt
let headroom_mv = 1000 * (abs(@m.xdut.xvco.x2.xmpq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xvco.x2.xmpq.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo Vbn copy:
print headroom_mv
alter vinp dc=1.15
alter vinn dc=0.85
op
echo at +FS
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xmt1.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm tail 1:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xmt2.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm tail 2:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm pair 1:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo gm pair 2:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo IB unit:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo Id1 copy:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xgm.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo Id2 copy:
print headroom_mv
let headroom_mv = 1000 * (abs(@m.xdut.xgm.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xgm.xmm2.msky130_fd_pr__nfet_01v8[vdsat]))
echo Id2 mirror out:
print headroom_mv
show m.xdut.xvco.x1.xmbase[0].msky130_fd_pr__nfet_01v8 : vds vdsat > dac_base_plus.txt
show m.xdut.xvco.x1.xmcopy[0].msky130_fd_pr__nfet_01v8 : vds vdsat > dac_copy_plus.txt
show m.xdut.xvco.x1.xmg4[0].msky130_fd_pr__nfet_01v8 : vds vdsat > dac_group_plus.txt
let headroom_mv = 1000 * (abs(@m.xdut.xvco.x2.xmpq.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xvco.x2.xmpq.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo Vbn copy:
print headroom_mv
.endc
.end
