v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ratiometric trim DAC: IOUT = (42 + code) / 105 x IIN, bias and signal scaled alike} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p19 lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p20 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p21 lab=IIN}
C {iopin.sym} -300 -120 0 0 {name=p22 lab=IOUT}
C {ipin.sym} -300 -80 0 0 {name=p23 lab=TRIM[4]}
C {ipin.sym} -300 -40 0 0 {name=p24 lab=TRIM[3]}
C {ipin.sym} -300 0 0 0 {name=p25 lab=TRIM[2]}
C {ipin.sym} -300 40 0 0 {name=p26 lab=TRIM[1]}
C {ipin.sym} -300 80 0 0 {name=p27 lab=TRIM[0]}
T {every current device is one 4/16 nfet_01v8 unit, each its own instance: W and L sit well inside one model bin each, so every group carries the same current per unit} -300 140 0 0 0.15 0.15 {}
T {L = 16 for flicker: the group mirror runs near weak inversion, where gate area and degeneration lower its noise} -300 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF[104:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1d lab=IIN}
C {lab_pin.sym} -20 0 0 0 {name=l1g lab=IIN}
C {lab_pin.sym} 20 30 0 1 {name=l1s lab=SREF}
C {lab_pin.sym} 20 0 0 1 {name=l1b lab=VSS}
T {reference, 105 units} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 120 0 0 {name=RREF L=16.25 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 20 90 0 1 {name=lRREFp lab=SREF}
C {lab_pin.sym} 20 150 0 1 {name=lRREFm lab=VSS}
C {lab_pin.sym} 0 120 0 0 {name=lRREFb lab=VSS}
T {8.2k: 0.16 V at 20 uA cuts the mirror noise and leaves the base headroom at ss_cold, code 31, +FS} 40 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MBASE[41:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l2d lab=DB}
C {lab_pin.sym} 280 0 0 0 {name=l2g lab=IIN}
C {lab_pin.sym} 320 30 0 1 {name=l2s lab=SBASE}
C {lab_pin.sym} 320 0 0 1 {name=l2b lab=VSS}
T {base, 42 units} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 120 0 0 {name=RBASE1 L=20.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 320 90 0 1 {name=lRBASE1p lab=SBASE}
C {lab_pin.sym} 320 150 0 1 {name=lRBASE1m lab=BA1}
C {lab_pin.sym} 300 120 0 0 {name=lRBASE1b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 240 0 0 {name=RBASE2 L=20.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 320 210 0 1 {name=lRBASE2p lab=BA1}
C {lab_pin.sym} 320 270 0 1 {name=lRBASE2m lab=VSS}
C {lab_pin.sym} 300 240 0 0 {name=lRBASE2b lab=VSS}
T {20.4k, 105/42 of RREF, as two pieces of 20.59 that fit the drawn resistor row; each piece carries its own end resistance} 340 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MSB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -190 0 1 {name=l3d lab=IOUT}
C {lab_pin.sym} 280 -160 0 0 {name=l3g lab=VDDA}
C {lab_pin.sym} 320 -130 0 1 {name=l3s lab=DB}
C {lab_pin.sym} 320 -160 0 1 {name=l3b lab=VSS}
T {always-on replica of the group switches} 340 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCOPY[15:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l4d lab=PG}
C {lab_pin.sym} 580 0 0 0 {name=l4g lab=IIN}
C {lab_pin.sym} 620 30 0 1 {name=l4s lab=SCOPY}
C {lab_pin.sym} 620 0 0 1 {name=l4b lab=VSS}
T {16-unit copy, turned round by MPG and MPG2 into the group reference} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 120 0 0 {name=RCOPY1 L=21.68 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 90 0 1 {name=lRCOPY1p lab=SCOPY}
C {lab_pin.sym} 620 150 0 1 {name=lRCOPY1m lab=CO1}
C {lab_pin.sym} 600 120 0 0 {name=lRCOPY1b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 240 0 0 {name=RCOPY2 L=21.68 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 210 0 1 {name=lRCOPY2p lab=CO1}
C {lab_pin.sym} 620 270 0 1 {name=lRCOPY2m lab=CO2}
C {lab_pin.sym} 600 240 0 0 {name=lRCOPY2b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 360 0 0 {name=RCOPY3 L=21.68 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 330 0 1 {name=lRCOPY3p lab=CO2}
C {lab_pin.sym} 620 390 0 1 {name=lRCOPY3m lab=CO3}
C {lab_pin.sym} 600 360 0 0 {name=lRCOPY3b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 480 0 0 {name=RCOPY4 L=21.68 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 450 0 1 {name=lRCOPY4p lab=CO3}
C {lab_pin.sym} 620 510 0 1 {name=lRCOPY4m lab=CO4}
C {lab_pin.sym} 600 480 0 0 {name=lRCOPY4b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 600 0 0 {name=RCOPY5 L=21.68 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 570 0 1 {name=lRCOPY5p lab=CO4}
C {lab_pin.sym} 620 630 0 1 {name=lRCOPY5m lab=VSS}
C {lab_pin.sym} 600 600 0 0 {name=lRCOPY5b lab=VSS}
T {53.7k, 105/16 of RREF, as five pieces of 21.68 that fit the drawn resistor row; each piece carries its own end resistance} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MREF2[15:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 1 {name=l5d lab=NG}
C {lab_pin.sym} 580 -300 0 0 {name=l5g lab=NG}
C {lab_pin.sym} 620 -270 0 1 {name=l5s lab=SREF2}
C {lab_pin.sym} 620 -300 0 1 {name=l5b lab=VSS}
T {group reference, 16 units} 640 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MG0 W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l10d lab=DG0}
C {lab_pin.sym} 880 0 0 0 {name=l10g lab=NG}
C {lab_pin.sym} 920 30 0 1 {name=l10s lab=SG0}
C {lab_pin.sym} 920 0 0 1 {name=l10b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=MS0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -190 0 1 {name=l11d lab=IOUT}
C {lab_pin.sym} 880 -160 0 0 {name=l11g lab=TRIM[0]}
C {lab_pin.sym} 920 -130 0 1 {name=l11s lab=DG0}
C {lab_pin.sym} 920 -160 0 1 {name=l11b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MG1[1:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l12d lab=DG1}
C {lab_pin.sym} 1180 0 0 0 {name=l12g lab=NG}
C {lab_pin.sym} 1220 30 0 1 {name=l12s lab=SG1}
C {lab_pin.sym} 1220 0 0 1 {name=l12b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -190 0 1 {name=l13d lab=IOUT}
C {lab_pin.sym} 1180 -160 0 0 {name=l13g lab=TRIM[1]}
C {lab_pin.sym} 1220 -130 0 1 {name=l13s lab=DG1}
C {lab_pin.sym} 1220 -160 0 1 {name=l13b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MG2[3:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l14d lab=DG2}
C {lab_pin.sym} 1480 0 0 0 {name=l14g lab=NG}
C {lab_pin.sym} 1520 30 0 1 {name=l14s lab=SG2}
C {lab_pin.sym} 1520 0 0 1 {name=l14b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -190 0 1 {name=l15d lab=IOUT}
C {lab_pin.sym} 1480 -160 0 0 {name=l15g lab=TRIM[2]}
C {lab_pin.sym} 1520 -130 0 1 {name=l15s lab=DG2}
C {lab_pin.sym} 1520 -160 0 1 {name=l15b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MG3[7:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -30 0 1 {name=l16d lab=DG3}
C {lab_pin.sym} 1780 0 0 0 {name=l16g lab=NG}
C {lab_pin.sym} 1820 30 0 1 {name=l16s lab=SG3}
C {lab_pin.sym} 1820 0 0 1 {name=l16b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -160 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -190 0 1 {name=l17d lab=IOUT}
C {lab_pin.sym} 1780 -160 0 0 {name=l17g lab=TRIM[3]}
C {lab_pin.sym} 1820 -130 0 1 {name=l17s lab=DG3}
C {lab_pin.sym} 1820 -160 0 1 {name=l17b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MG4[15:0] W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l18d lab=DG4}
C {lab_pin.sym} 2080 0 0 0 {name=l18g lab=NG}
C {lab_pin.sym} 2120 30 0 1 {name=l18s lab=SG4}
C {lab_pin.sym} 2120 0 0 1 {name=l18b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -160 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -190 0 1 {name=l19d lab=IOUT}
C {lab_pin.sym} 2080 -160 0 0 {name=l19g lab=TRIM[4]}
C {lab_pin.sym} 2120 -130 0 1 {name=l19s lab=DG4}
C {lab_pin.sym} 2120 -160 0 1 {name=l19b lab=VSS}
T {binary groups of 1, 2, 4, 8 and 16 units, each unit its own instance for its own mismatch draw} 900 40 0 0 0.15 0.15 {}
T {switches W/L 1/0.15: under 5 mV at 2.8 uA} 900 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -600 0 0 {name=MPG W=8 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -630 0 1 {name=l6s lab=SPG}
C {lab_pin.sym} 560 -600 0 0 {name=l6g lab=PG}
C {lab_pin.sym} 600 -570 0 1 {name=l6d lab=PG}
C {lab_pin.sym} 600 -600 0 1 {name=l6b lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -600 0 0 {name=MPG2 W=8 L=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -630 0 1 {name=l7s lab=SPG2}
C {lab_pin.sym} 860 -600 0 0 {name=l7g lab=PG}
C {lab_pin.sym} 900 -570 0 1 {name=l7d lab=NG}
C {lab_pin.sym} 900 -600 0 1 {name=l7b lab=VDDA}
T {turnaround 8/12 lvt, each on one 24.4k piece (0.35 x 23.6) whose 0.1 V at code 31 and +FS lowers its noise; W = 8 takes 62 mV off the diode's Vsg at sf, 1.71 V, 0 C, where the slow pfet_01v8_lvt left the DAC copy 47.5 mV above saturation at W = 6} 620 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 -300 0 0 {name=RREF2 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -330 0 1 {name=lRREF2p lab=SREF2}
C {lab_pin.sym} 720 -270 0 1 {name=lRREF2m lab=VSS}
C {lab_pin.sym} 700 -300 0 0 {name=lRREF2b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 120 0 0 {name=RG0[15:0] L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 90 0 1 {name=lRG0p lab=SG0,G0_[14:0]}
C {lab_pin.sym} 920 150 0 1 {name=lRG0m lab=G0_[14:0],VSS}
C {lab_pin.sym} 900 120 0 0 {name=lRG0b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1220 120 0 0 {name=RG1[7:0] L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1220 90 0 1 {name=lRG1p lab=SG1,G1_[6:0]}
C {lab_pin.sym} 1220 150 0 1 {name=lRG1m lab=G1_[6:0],VSS}
C {lab_pin.sym} 1200 120 0 0 {name=lRG1b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 120 0 0 {name=RG2[3:0] L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 90 0 1 {name=lRG2p lab=SG2,G2_[2:0]}
C {lab_pin.sym} 1520 150 0 1 {name=lRG2m lab=G2_[2:0],VSS}
C {lab_pin.sym} 1500 120 0 0 {name=lRG2b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 120 0 0 {name=RG3[1:0] L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1820 90 0 1 {name=lRG3p lab=SG3,G3_0}
C {lab_pin.sym} 1820 150 0 1 {name=lRG3m lab=G3_0,VSS}
C {lab_pin.sym} 1800 120 0 0 {name=lRG3b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2120 120 0 0 {name=RG4 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2120 90 0 1 {name=lRG4p lab=SG4}
C {lab_pin.sym} 2120 150 0 1 {name=lRG4m lab=VSS}
C {lab_pin.sym} 2100 120 0 0 {name=lRG4b lab=VSS}
T {group degeneration from one 47.9k piece (0.35 x 47.2): 1 for the reference and MG4, then 2, 4, 8 and 16 in series for MG3 to MG0, so that every unit sits on 0.15 V; near weak inversion the groups' channel noise falls with degeneration only} 900 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -720 0 0 {name=RPG L=23.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -750 0 1 {name=lRPGp lab=VDDA}
C {lab_pin.sym} 600 -690 0 1 {name=lRPGm lab=SPG}
C {lab_pin.sym} 580 -720 0 0 {name=lRPGb lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -720 0 0 {name=RPG2 L=23.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -750 0 1 {name=lRPG2p lab=VDDA}
C {lab_pin.sym} 900 -690 0 1 {name=lRPG2m lab=SPG2}
C {lab_pin.sym} 880 -720 0 0 {name=lRPG2b lab=VSS}
