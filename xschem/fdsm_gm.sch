v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source-degenerated transconductor: IOUT = IB + 2 Vid / Reff} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=IOUT}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RB0 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=SB0}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=VSS}
T {40k: 0.2 V at 5 uA, what the IB headroom at +FS and code 31 allows} 20 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -280 0 0 {name=MB0 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -310 0 1 {name=l4 lab=SB0}
C {lab_pin.sym} -40 -280 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 0 -250 0 1 {name=l6 lab=IBIAS}
C {lab_pin.sym} 0 -280 0 1 {name=l7 lab=VDDA}
T {IBIAS diode, W/L 16/4: Vov 0.19 V at ss_cold, leaves IB headroom} 20 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=RB1 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -430 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} 300 -370 0 1 {name=l9 lab=SB1}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -280 0 0 {name=MB1 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -310 0 1 {name=l11 lab=SB1}
C {lab_pin.sym} 260 -280 0 0 {name=l12 lab=IBIAS}
C {lab_pin.sym} 300 -250 0 1 {name=l13 lab=IOUT}
C {lab_pin.sym} 300 -280 0 1 {name=l14 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 500 -400 0 0 {name=RB2 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 500 -370 0 1 {name=l16 lab=SB2}
C {lab_pin.sym} 480 -400 0 0 {name=l17 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -280 0 0 {name=MB2 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -310 0 1 {name=l18 lab=SB2}
C {lab_pin.sym} 460 -280 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 500 -250 0 1 {name=l20 lab=IOUT}
C {lab_pin.sym} 500 -280 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 700 -400 0 0 {name=RB3 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -430 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 700 -370 0 1 {name=l23 lab=SB3}
C {lab_pin.sym} 680 -400 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -280 0 0 {name=MB3 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -310 0 1 {name=l25 lab=SB3}
C {lab_pin.sym} 660 -280 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 700 -250 0 1 {name=l27 lab=IOUT}
C {lab_pin.sym} 700 -280 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=RB4 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -430 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 900 -370 0 1 {name=l30 lab=SB4}
C {lab_pin.sym} 880 -400 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -280 0 0 {name=MB4 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -310 0 1 {name=l32 lab=SB4}
C {lab_pin.sym} 860 -280 0 0 {name=l33 lab=IBIAS}
C {lab_pin.sym} 900 -250 0 1 {name=l34 lab=IOUT}
C {lab_pin.sym} 900 -280 0 1 {name=l35 lab=VDDA}
T {IB = 20 uA: four separate copies of the 5 uA unit} 300 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -400 0 0 {name=RB5 W=1 L=125 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -430 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 1100 -370 0 1 {name=l37 lab=SB5}
C {lab_pin.sym} 1080 -400 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -280 0 0 {name=MB5 W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -310 0 1 {name=l39 lab=SB5}
C {lab_pin.sym} 1060 -280 0 0 {name=l40 lab=IBIAS}
C {lab_pin.sym} 1100 -250 0 1 {name=l41 lab=NBT}
C {lab_pin.sym} 1100 -280 0 1 {name=l42 lab=VDDA}
T {5 uA into the tail reference} 1120 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=MT0 W=72 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -130 0 1 {name=l43 lab=NBT}
C {lab_pin.sym} 1060 -100 0 0 {name=l44 lab=NBT}
C {lab_pin.sym} 1100 -70 0 1 {name=l45 lab=ST0}
C {lab_pin.sym} 1100 -100 0 1 {name=l46 lab=VSS}
T {tail reference 72/12, three quarters of a tail: IT = 6.7 uA, so IB + 2 IT holds the ring with the inputs at the rails near 8.8 MHz at ff_hot} 1120 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=M1 W=80 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 170 0 1 {name=l47 lab=D1}
C {lab_pin.sym} 260 200 0 0 {name=l48 lab=INP}
C {lab_pin.sym} 300 230 0 1 {name=l49 lab=S1}
C {lab_pin.sym} 300 200 0 1 {name=l50 lab=VSS}
T {pair W/L 80/2: weak inversion, low Vgs for the tail headroom at ss_cold} 320 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=M2 W=80 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 170 0 1 {name=l51 lab=D2}
C {lab_pin.sym} 660 200 0 0 {name=l52 lab=INN}
C {lab_pin.sym} 700 230 0 1 {name=l53 lab=S2}
C {lab_pin.sym} 700 200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=RS W=1 L=131 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 1 {name=l55 lab=S1}
C {lab_pin.sym} 500 330 0 1 {name=l56 lab=S2}
C {lab_pin.sym} 480 300 0 0 {name=l57 lab=VSS}
T {Rs 42.9k: Reff = 1.22 Rs + 2/gm of 70k at tt and 75k at ss_cold, index 2 Vid/(Reff IB) = 0.43; it balances the deviation against the nonlinearity at ss_cold, where the ring compresses above 5 MHz} 420 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 440 0 0 {name=MT1 W=96 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 410 0 1 {name=l58 lab=S1}
C {lab_pin.sym} 260 440 0 0 {name=l59 lab=NBT}
C {lab_pin.sym} 300 470 0 1 {name=l60 lab=ST1}
C {lab_pin.sym} 300 440 0 1 {name=l61 lab=VSS}
T {tail 6.7 uA, W/L 96/12: Vdsat near 0.1 V for headroom, area for flicker; its noise reaches the output almost whole} 320 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=MT2 W=96 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 410 0 1 {name=l62 lab=S2}
C {lab_pin.sym} 660 440 0 0 {name=l63 lab=NBT}
C {lab_pin.sym} 700 470 0 1 {name=l64 lab=ST2}
C {lab_pin.sym} 700 440 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=RL1 W=1 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 1400 -370 0 1 {name=l67 lab=SL1}
C {lab_pin.sym} 1380 -400 0 0 {name=l68 lab=VSS}
T {25k: 0.17 V at 6.7 uA, 0.28 V at +FS, what the load headroom at ss_cold allows} 1420 -440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -280 0 0 {name=ML1 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 -310 0 1 {name=l69 lab=SL1}
C {lab_pin.sym} 1360 -280 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 1400 -250 0 1 {name=l71 lab=D1}
C {lab_pin.sym} 1400 -280 0 1 {name=l72 lab=VDDA}
T {load W/L 80/1 lvt: Vsg 0.62 V at ss_cold keeps the pair saturated; L=1 because lvt Vth rises with L} 1420 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 -400 0 0 {name=RL2 W=1 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -430 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1700 -370 0 1 {name=l74 lab=SL2}
C {lab_pin.sym} 1680 -400 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -280 0 0 {name=ML2 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -310 0 1 {name=l76 lab=SL2}
C {lab_pin.sym} 1660 -280 0 0 {name=l77 lab=D2}
C {lab_pin.sym} 1700 -250 0 1 {name=l78 lab=D2}
C {lab_pin.sym} 1700 -280 0 1 {name=l79 lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=RC1 W=1 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -430 0 1 {name=l80 lab=VDDA}
C {lab_pin.sym} 2000 -370 0 1 {name=l81 lab=SC1}
C {lab_pin.sym} 1980 -400 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -280 0 0 {name=MC1 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 -310 0 1 {name=l83 lab=SC1}
C {lab_pin.sym} 1960 -280 0 0 {name=l84 lab=D1}
C {lab_pin.sym} 2000 -250 0 1 {name=l85 lab=IOUT}
C {lab_pin.sym} 2000 -280 0 1 {name=l86 lab=VDDA}
T {copy of Id1 into the sum node, matched to ML1 and RL1} 2020 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -400 0 0 {name=RC2 W=1 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -430 0 1 {name=l87 lab=VDDA}
C {lab_pin.sym} 2300 -370 0 1 {name=l88 lab=SC2}
C {lab_pin.sym} 2280 -400 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -280 0 0 {name=MC2 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 -310 0 1 {name=l90 lab=SC2}
C {lab_pin.sym} 2260 -280 0 0 {name=l91 lab=D2}
C {lab_pin.sym} 2300 -250 0 1 {name=l92 lab=M2}
C {lab_pin.sym} 2300 -280 0 1 {name=l93 lab=VDDA}
T {copy of Id2 into the subtracting mirror} 2320 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MM1 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 70 0 1 {name=l94 lab=M2}
C {lab_pin.sym} 1960 100 0 0 {name=l95 lab=M2}
C {lab_pin.sym} 2000 130 0 1 {name=l96 lab=SM1}
C {lab_pin.sym} 2000 100 0 1 {name=l97 lab=VSS}
T {W/L 16/4: diode below 0.95 V at ss_cold so MC2 stays saturated} 2020 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 220 0 0 {name=RM1 W=1 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 190 0 1 {name=l98 lab=SM1}
C {lab_pin.sym} 2000 250 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1980 220 0 0 {name=l100 lab=VSS}
T {25k: 0.17 V at 6.7 uA} 2020 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 100 0 0 {name=MM2 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 70 0 1 {name=l101 lab=IOUT}
C {lab_pin.sym} 2260 100 0 0 {name=l102 lab=M2}
C {lab_pin.sym} 2300 130 0 1 {name=l103 lab=SM2}
C {lab_pin.sym} 2300 100 0 1 {name=l104 lab=VSS}
T {subtracts Id2 from the sum node} 2320 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2300 220 0 0 {name=RM2 W=1 L=78 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 190 0 1 {name=l105 lab=SM2}
C {lab_pin.sym} 2300 250 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 2280 220 0 0 {name=l107 lab=VSS}
C {capa.sym} 1400 100 0 0 {name=CW1 value=10f}
C {lab_pin.sym} 1400 70 0 1 {name=l108 lab=D1}
C {lab_pin.sym} 1400 130 0 1 {name=l109 lab=VSS}
C {capa.sym} 1600 100 0 0 {name=CW2 value=10f}
C {lab_pin.sym} 1600 70 0 1 {name=l110 lab=D2}
C {lab_pin.sym} 1600 130 0 1 {name=l111 lab=VSS}
C {capa.sym} 1800 100 0 0 {name=CW3 value=10f}
C {lab_pin.sym} 1800 70 0 1 {name=l112 lab=M2}
C {lab_pin.sym} 1800 130 0 1 {name=l113 lab=VSS}
T {estimated wire loads, until the block is drawn} 1400 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 40 0 0 {name=RT0 W=1 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 10 0 1 {name=l114 lab=ST0}
C {lab_pin.sym} 1100 70 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1080 40 0 0 {name=l116 lab=VSS}
T {8k: 40 mV at 5 uA, as the tails} 1120 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 560 0 0 {name=RT1 W=1 L=17.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 530 0 1 {name=l117 lab=ST1}
C {lab_pin.sym} 300 590 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 280 560 0 0 {name=l119 lab=VSS}
T {6.1k, three quarters of RT0: 40 mV at 6.7 uA cuts the tail noise by 1.8 and leaves 100 mV above Vdsat at ss_cold} 320 600 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 700 560 0 0 {name=RT2 W=1 L=17.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 530 0 1 {name=l120 lab=ST2}
C {lab_pin.sym} 700 590 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 680 560 0 0 {name=l122 lab=VSS}
