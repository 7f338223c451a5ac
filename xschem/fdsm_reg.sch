v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {regulated rail VR for the ring: VR = IREF RREF (RF + RD) / RD} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -300 -120 0 0 {name=p4 lab=VR}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -1000 0 0 {name=RRA L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 -970 0 1 {name=l2 lab=RR_1}
C {lab_pin.sym} -20 -1000 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -920 0 0 {name=RRB L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -950 0 1 {name=l4 lab=RR_1}
C {lab_pin.sym} 0 -890 0 1 {name=l5 lab=RR_2}
C {lab_pin.sym} -20 -920 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -840 0 0 {name=RRC L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -870 0 1 {name=l7 lab=RR_2}
C {lab_pin.sym} 0 -810 0 1 {name=l8 lab=RR_3}
C {lab_pin.sym} -20 -840 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -760 0 0 {name=RRD L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -790 0 1 {name=l10 lab=RR_3}
C {lab_pin.sym} 0 -730 0 1 {name=l11 lab=RR_4}
C {lab_pin.sym} -20 -760 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -680 0 0 {name=RRE L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -710 0 1 {name=l13 lab=RR_4}
C {lab_pin.sym} 0 -650 0 1 {name=l14 lab=RR_5}
C {lab_pin.sym} -20 -680 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -600 0 0 {name=RRF L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -630 0 1 {name=l16 lab=RR_5}
C {lab_pin.sym} 0 -570 0 1 {name=l17 lab=SR}
C {lab_pin.sym} -20 -600 0 0 {name=l18 lab=VSS}
T {77k in six pieces of 12.9k, as the IBIAS diode's: the copy matches the diode, and 0.39 V lowers its flicker} 20 -1040 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -480 0 0 {name=MR[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -450 0 1 {name=l19 lab=VREF}
C {lab_pin.sym} -40 -480 0 0 {name=l20 lab=IBIAS}
C {lab_pin.sym} 0 -510 0 1 {name=l21 lab=SR}
C {lab_pin.sym} 0 -480 0 1 {name=l22 lab=VDDA}
T {IREF = IBIAS: 2 units of 16/8 as the IBIAS diode, each its own instance} 20 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -360 0 0 {name=RV1 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -390 0 1 {name=l23 lab=VREF}
C {lab_pin.sym} 0 -330 0 1 {name=l24 lab=RV_1}
C {lab_pin.sym} -20 -360 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -280 0 0 {name=RV2 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -310 0 1 {name=l26 lab=RV_1}
C {lab_pin.sym} 0 -250 0 1 {name=l27 lab=RV_2}
C {lab_pin.sym} -20 -280 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=RV3 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l29 lab=RV_2}
C {lab_pin.sym} 0 -170 0 1 {name=l30 lab=RV_3}
C {lab_pin.sym} -20 -200 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -120 0 0 {name=RV4 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -150 0 1 {name=l32 lab=RV_3}
C {lab_pin.sym} 0 -90 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -20 -120 0 0 {name=l34 lab=VSS}
T {RREF 194k in four pieces of 48.4k (0.35 x 47.2): VREF 0.97 V at 5 uA, inside the pair's input range at 1.71 V; VR follows the resistor corner as the IBIAS that sets the ring current does not} 20 -400 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -1000 0 0 {name=RTA L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1030 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 400 -970 0 1 {name=l36 lab=RT_1}
C {lab_pin.sym} 380 -1000 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -920 0 0 {name=RTB L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -950 0 1 {name=l38 lab=RT_1}
C {lab_pin.sym} 400 -890 0 1 {name=l39 lab=RT_2}
C {lab_pin.sym} 380 -920 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -840 0 0 {name=RTC L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -870 0 1 {name=l41 lab=RT_2}
C {lab_pin.sym} 400 -810 0 1 {name=l42 lab=RT_3}
C {lab_pin.sym} 380 -840 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -760 0 0 {name=RTD L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -790 0 1 {name=l44 lab=RT_3}
C {lab_pin.sym} 400 -730 0 1 {name=l45 lab=RT_4}
C {lab_pin.sym} 380 -760 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -680 0 0 {name=RTE L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -710 0 1 {name=l47 lab=RT_4}
C {lab_pin.sym} 400 -650 0 1 {name=l48 lab=RT_5}
C {lab_pin.sym} 380 -680 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -600 0 0 {name=RTF L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -630 0 1 {name=l50 lab=RT_5}
C {lab_pin.sym} 400 -570 0 1 {name=l51 lab=ST}
C {lab_pin.sym} 380 -600 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -480 0 0 {name=MTB[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 -450 0 1 {name=l53 lab=NT}
C {lab_pin.sym} 360 -480 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 400 -510 0 1 {name=l55 lab=ST}
C {lab_pin.sym} 400 -480 0 1 {name=l56 lab=VDDA}
T {5 uA for the tail, as MR} 420 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -200 0 0 {name=MTD W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 -230 0 1 {name=l57 lab=NT}
C {lab_pin.sym} 360 -200 0 0 {name=l58 lab=NT}
C {lab_pin.sym} 400 -170 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 400 -200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=MTT W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 400 -30 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} 360 0 0 0 {name=l62 lab=NT}
C {lab_pin.sym} 400 30 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 400 0 0 1 {name=l64 lab=VSS}
T {tail 16/4, as its diode: 5 uA near weak inversion, saturated with the pair at a 0.8 V common mode at ss, 0 C} 420 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M1 W=10 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 1 {name=l65 lab=D1}
C {lab_pin.sym} 760 0 0 0 {name=l66 lab=FB}
C {lab_pin.sym} 800 30 0 1 {name=l67 lab=TAIL}
C {lab_pin.sym} 800 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=M2 W=10 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l69 lab=PG}
C {lab_pin.sym} 1060 0 0 0 {name=l70 lab=VREF}
C {lab_pin.sym} 1100 30 0 1 {name=l71 lab=TAIL}
C {lab_pin.sym} 1100 0 0 1 {name=l72 lab=VSS}
T {pair lvt 10/4: a 0.8 to 1.1 V common mode above a saturated tail at ss, 0 C; area against flicker, small enough that the FB node's pole stays above the loop's unity gain} 780 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -200 0 0 {name=ML1 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -170 0 1 {name=l73 lab=D1}
C {lab_pin.sym} 760 -200 0 0 {name=l74 lab=D1}
C {lab_pin.sym} 800 -230 0 1 {name=l75 lab=VDDA}
C {lab_pin.sym} 800 -200 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=ML2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -170 0 1 {name=l77 lab=PG}
C {lab_pin.sym} 1060 -200 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 1100 -230 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1100 -200 0 1 {name=l80 lab=VDDA}
T {mirror load 4/1 lvt: PG follows VDDA, so the pass gate tracks the supply} 780 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -200 0 0 {name=MP W=96 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 -170 0 1 {name=l81 lab=VR}
C {lab_pin.sym} 1360 -200 0 0 {name=l82 lab=PG}
C {lab_pin.sym} 1400 -230 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1400 -200 0 1 {name=l84 lab=VDDA}
T {pass lvt 96/0.5 in 8 fingers: up to 60 uA near weak inversion with 80 mV across it, so VR regulates down to 1.71 V at the typical resistors} 1420 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 100 0 0 {name=CC model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l85 lab=PG}
C {lab_pin.sym} 1380 130 0 1 {name=l86 lab=VR}
T {Miller capacitor 34 x 34, about 2.3 pF: splits the poles of PG and VR for a phase margin above 75 degrees with the ring as load} 1400 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=CL model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l87 lab=VR}
C {lab_pin.sym} 1700 130 0 1 {name=l88 lab=VSS}
T {decoupling 60 x 60, about 7.2 pF: holds VR within a few mV while a ring stage switches; more moves the output pole down and costs phase} 1720 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -500 0 0 {name=RF1 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -530 0 1 {name=l89 lab=VR}
C {lab_pin.sym} 2000 -470 0 1 {name=l90 lab=RF_1}
C {lab_pin.sym} 1980 -500 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -420 0 0 {name=RF2 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -450 0 1 {name=l92 lab=RF_1}
C {lab_pin.sym} 2000 -390 0 1 {name=l93 lab=RF_2}
C {lab_pin.sym} 1980 -420 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -340 0 0 {name=RF3 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -370 0 1 {name=l95 lab=RF_2}
C {lab_pin.sym} 2000 -310 0 1 {name=l96 lab=RF_3}
C {lab_pin.sym} 1980 -340 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -260 0 0 {name=RF4 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -290 0 1 {name=l98 lab=RF_3}
C {lab_pin.sym} 2000 -230 0 1 {name=l99 lab=RF_4}
C {lab_pin.sym} 1980 -260 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -180 0 0 {name=RF5 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -210 0 1 {name=l101 lab=RF_4}
C {lab_pin.sym} 2000 -150 0 1 {name=l102 lab=FB}
C {lab_pin.sym} 1980 -180 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -500 0 0 {name=RD1 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -530 0 1 {name=l107 lab=FB}
C {lab_pin.sym} 2300 -470 0 1 {name=l108 lab=RD_1}
C {lab_pin.sym} 2280 -500 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -420 0 0 {name=RD2 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -450 0 1 {name=l110 lab=RD_1}
C {lab_pin.sym} 2300 -390 0 1 {name=l111 lab=RD_2}
C {lab_pin.sym} 2280 -420 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -340 0 0 {name=RD3 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -370 0 1 {name=l113 lab=RD_2}
C {lab_pin.sym} 2300 -310 0 1 {name=l114 lab=RD_3}
C {lab_pin.sym} 2280 -340 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -260 0 0 {name=RD4 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -290 0 1 {name=l116 lab=RD_3}
C {lab_pin.sym} 2300 -230 0 1 {name=l117 lab=RD_4}
C {lab_pin.sym} 2280 -260 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -180 0 0 {name=RD5 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -210 0 1 {name=l119 lab=RD_4}
C {lab_pin.sym} 2300 -150 0 1 {name=l120 lab=RD_5}
C {lab_pin.sym} 2280 -180 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -100 0 0 {name=RD6 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -130 0 1 {name=l122 lab=RD_5}
C {lab_pin.sym} 2300 -70 0 1 {name=l123 lab=RD_6}
C {lab_pin.sym} 2280 -100 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 -20 0 0 {name=RD7 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -50 0 1 {name=l125 lab=RD_6}
C {lab_pin.sym} 2300 10 0 1 {name=l126 lab=RD_7}
C {lab_pin.sym} 2280 -20 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2300 60 0 0 {name=RD8 L=47.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 30 0 1 {name=l128 lab=RD_7}
C {lab_pin.sym} 2300 90 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 2280 60 0 0 {name=l130 lab=VSS}
T {divider 5:8 of the RREF piece: VR = 1.625 VREF, 1.58 V at the typical resistors, 2.5 uA; 6:10 (1.55 V) left the DAC base short of headroom at ss, 1.89 V, 0 C with low resistors} 2000 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CFF model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l137 lab=FB}
C {lab_pin.sym} 2000 430 0 1 {name=l138 lab=VR}
T {feed-forward 20 x 20, about 0.8 pF: carries VR to FB above the divider's pole with the pair's gate} 2020 440 0 0 0.15 0.15 {}
