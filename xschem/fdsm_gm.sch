v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {source-degenerated transconductor: IOUT = IB + 2 Vid / Reff} 0 -1200 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=INN}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=IOUT}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -1000 0 0 {name=RB0A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1030 0 1 {name=lRB0Ap lab=VDDA}
C {lab_pin.sym} 0 -970 0 1 {name=lRB0Am lab=RB0_1}
C {lab_pin.sym} -20 -1000 0 0 {name=lRB0Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -880 0 0 {name=RB0B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -910 0 1 {name=lRB0Bp lab=RB0_1}
C {lab_pin.sym} 0 -850 0 1 {name=lRB0Bm lab=RB0_2}
C {lab_pin.sym} -20 -880 0 0 {name=lRB0Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -760 0 0 {name=RB0C L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -790 0 1 {name=lRB0Cp lab=RB0_2}
C {lab_pin.sym} 0 -730 0 1 {name=lRB0Cm lab=RB0_3}
C {lab_pin.sym} -20 -760 0 0 {name=lRB0Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -640 0 0 {name=RB0D L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -670 0 1 {name=lRB0Dp lab=RB0_3}
C {lab_pin.sym} 0 -610 0 1 {name=lRB0Dm lab=RB0_4}
C {lab_pin.sym} -20 -640 0 0 {name=lRB0Db lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -520 0 0 {name=RB0E L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -550 0 1 {name=lRB0Ep lab=RB0_4}
C {lab_pin.sym} 0 -490 0 1 {name=lRB0Em lab=RB0_5}
C {lab_pin.sym} -20 -520 0 0 {name=lRB0Eb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -400 0 0 {name=RB0F L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=lRB0Fp lab=RB0_5}
C {lab_pin.sym} 0 -370 0 1 {name=lRB0Fm lab=SB0}
C {lab_pin.sym} -20 -400 0 0 {name=lRB0Fb lab=VSS}
T {77k in six pieces of 12.9k, the piece of every mirror resistor, each with its own end resistance: 0.39 V at 5 uA halves the noise that the four IB units copy from the IBIAS diode and leaves 117 mV of IB headroom at +FS and code 31 (ff, 1.71 V, 85 C, high resistors)} 20 -1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -280 0 0 {name=MB0[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -310 0 1 {name=l4 lab=SB0}
C {lab_pin.sym} -40 -280 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 0 -250 0 1 {name=l6 lab=IBIAS}
C {lab_pin.sym} 0 -280 0 1 {name=l7 lab=VDDA}
T {IBIAS diode, 2 units of 16/8, W/L 32/8 in all: Vov 0.19 V at ss_cold, area for flicker; units of 16 um, since a 32 um tall p-diffusion lies farther than 15 um from the n-well taps of its row} 20 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -1000 0 0 {name=RB1A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -1030 0 1 {name=lRB1Ap lab=VDDA}
C {lab_pin.sym} 300 -970 0 1 {name=lRB1Am lab=RB1_1}
C {lab_pin.sym} 280 -1000 0 0 {name=lRB1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -880 0 0 {name=RB1B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -910 0 1 {name=lRB1Bp lab=RB1_1}
C {lab_pin.sym} 300 -850 0 1 {name=lRB1Bm lab=RB1_2}
C {lab_pin.sym} 280 -880 0 0 {name=lRB1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -760 0 0 {name=RB1C L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -790 0 1 {name=lRB1Cp lab=RB1_2}
C {lab_pin.sym} 300 -730 0 1 {name=lRB1Cm lab=RB1_3}
C {lab_pin.sym} 280 -760 0 0 {name=lRB1Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -640 0 0 {name=RB1D L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -670 0 1 {name=lRB1Dp lab=RB1_3}
C {lab_pin.sym} 300 -610 0 1 {name=lRB1Dm lab=RB1_4}
C {lab_pin.sym} 280 -640 0 0 {name=lRB1Db lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -520 0 0 {name=RB1E L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -550 0 1 {name=lRB1Ep lab=RB1_4}
C {lab_pin.sym} 300 -490 0 1 {name=lRB1Em lab=RB1_5}
C {lab_pin.sym} 280 -520 0 0 {name=lRB1Eb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -400 0 0 {name=RB1F L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -430 0 1 {name=lRB1Fp lab=RB1_5}
C {lab_pin.sym} 300 -370 0 1 {name=lRB1Fm lab=SB1}
C {lab_pin.sym} 280 -400 0 0 {name=lRB1Fb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -280 0 0 {name=MB1[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -310 0 1 {name=l11 lab=SB1}
C {lab_pin.sym} 260 -280 0 0 {name=l12 lab=IBIAS}
C {lab_pin.sym} 300 -250 0 1 {name=l13 lab=IOUT}
C {lab_pin.sym} 300 -280 0 1 {name=l14 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -1000 0 0 {name=RB2A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -1030 0 1 {name=lRB2Ap lab=VDDA}
C {lab_pin.sym} 500 -970 0 1 {name=lRB2Am lab=RB2_1}
C {lab_pin.sym} 480 -1000 0 0 {name=lRB2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -880 0 0 {name=RB2B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -910 0 1 {name=lRB2Bp lab=RB2_1}
C {lab_pin.sym} 500 -850 0 1 {name=lRB2Bm lab=RB2_2}
C {lab_pin.sym} 480 -880 0 0 {name=lRB2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -760 0 0 {name=RB2C L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -790 0 1 {name=lRB2Cp lab=RB2_2}
C {lab_pin.sym} 500 -730 0 1 {name=lRB2Cm lab=RB2_3}
C {lab_pin.sym} 480 -760 0 0 {name=lRB2Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -640 0 0 {name=RB2D L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -670 0 1 {name=lRB2Dp lab=RB2_3}
C {lab_pin.sym} 500 -610 0 1 {name=lRB2Dm lab=RB2_4}
C {lab_pin.sym} 480 -640 0 0 {name=lRB2Db lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -520 0 0 {name=RB2E L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -550 0 1 {name=lRB2Ep lab=RB2_4}
C {lab_pin.sym} 500 -490 0 1 {name=lRB2Em lab=RB2_5}
C {lab_pin.sym} 480 -520 0 0 {name=lRB2Eb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -400 0 0 {name=RB2F L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -430 0 1 {name=lRB2Fp lab=RB2_5}
C {lab_pin.sym} 500 -370 0 1 {name=lRB2Fm lab=SB2}
C {lab_pin.sym} 480 -400 0 0 {name=lRB2Fb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -280 0 0 {name=MB2[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -310 0 1 {name=l18 lab=SB2}
C {lab_pin.sym} 460 -280 0 0 {name=l19 lab=IBIAS}
C {lab_pin.sym} 500 -250 0 1 {name=l20 lab=IOUT}
C {lab_pin.sym} 500 -280 0 1 {name=l21 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -1000 0 0 {name=RB3A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -1030 0 1 {name=lRB3Ap lab=VDDA}
C {lab_pin.sym} 700 -970 0 1 {name=lRB3Am lab=RB3_1}
C {lab_pin.sym} 680 -1000 0 0 {name=lRB3Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -880 0 0 {name=RB3B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -910 0 1 {name=lRB3Bp lab=RB3_1}
C {lab_pin.sym} 700 -850 0 1 {name=lRB3Bm lab=RB3_2}
C {lab_pin.sym} 680 -880 0 0 {name=lRB3Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -760 0 0 {name=RB3C L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -790 0 1 {name=lRB3Cp lab=RB3_2}
C {lab_pin.sym} 700 -730 0 1 {name=lRB3Cm lab=RB3_3}
C {lab_pin.sym} 680 -760 0 0 {name=lRB3Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -640 0 0 {name=RB3D L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -670 0 1 {name=lRB3Dp lab=RB3_3}
C {lab_pin.sym} 700 -610 0 1 {name=lRB3Dm lab=RB3_4}
C {lab_pin.sym} 680 -640 0 0 {name=lRB3Db lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -520 0 0 {name=RB3E L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -550 0 1 {name=lRB3Ep lab=RB3_4}
C {lab_pin.sym} 700 -490 0 1 {name=lRB3Em lab=RB3_5}
C {lab_pin.sym} 680 -520 0 0 {name=lRB3Eb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 -400 0 0 {name=RB3F L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -430 0 1 {name=lRB3Fp lab=RB3_5}
C {lab_pin.sym} 700 -370 0 1 {name=lRB3Fm lab=SB3}
C {lab_pin.sym} 680 -400 0 0 {name=lRB3Fb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -280 0 0 {name=MB3[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -310 0 1 {name=l25 lab=SB3}
C {lab_pin.sym} 660 -280 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 700 -250 0 1 {name=l27 lab=IOUT}
C {lab_pin.sym} 700 -280 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -1000 0 0 {name=RB4A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -1030 0 1 {name=lRB4Ap lab=VDDA}
C {lab_pin.sym} 900 -970 0 1 {name=lRB4Am lab=RB4_1}
C {lab_pin.sym} 880 -1000 0 0 {name=lRB4Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -880 0 0 {name=RB4B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -910 0 1 {name=lRB4Bp lab=RB4_1}
C {lab_pin.sym} 900 -850 0 1 {name=lRB4Bm lab=RB4_2}
C {lab_pin.sym} 880 -880 0 0 {name=lRB4Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -760 0 0 {name=RB4C L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -790 0 1 {name=lRB4Cp lab=RB4_2}
C {lab_pin.sym} 900 -730 0 1 {name=lRB4Cm lab=RB4_3}
C {lab_pin.sym} 880 -760 0 0 {name=lRB4Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -640 0 0 {name=RB4D L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -670 0 1 {name=lRB4Dp lab=RB4_3}
C {lab_pin.sym} 900 -610 0 1 {name=lRB4Dm lab=RB4_4}
C {lab_pin.sym} 880 -640 0 0 {name=lRB4Db lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -520 0 0 {name=RB4E L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -550 0 1 {name=lRB4Ep lab=RB4_4}
C {lab_pin.sym} 900 -490 0 1 {name=lRB4Em lab=RB4_5}
C {lab_pin.sym} 880 -520 0 0 {name=lRB4Eb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -400 0 0 {name=RB4F L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -430 0 1 {name=lRB4Fp lab=RB4_5}
C {lab_pin.sym} 900 -370 0 1 {name=lRB4Fm lab=SB4}
C {lab_pin.sym} 880 -400 0 0 {name=lRB4Fb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -280 0 0 {name=MB4[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -310 0 1 {name=l32 lab=SB4}
C {lab_pin.sym} 860 -280 0 0 {name=l33 lab=IBIAS}
C {lab_pin.sym} 900 -250 0 1 {name=l34 lab=IOUT}
C {lab_pin.sym} 900 -280 0 1 {name=l35 lab=VDDA}
T {IB = 20 uA: four separate copies of the 5 uA unit, each 2 units of 16/8 as MB0} 300 -220 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 -1000 0 0 {name=RB5A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -1030 0 1 {name=lRB5Ap lab=VDDA}
C {lab_pin.sym} 1100 -970 0 1 {name=lRB5Am lab=RB5_1}
C {lab_pin.sym} 1080 -1000 0 0 {name=lRB5Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 -880 0 0 {name=RB5B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -910 0 1 {name=lRB5Bp lab=RB5_1}
C {lab_pin.sym} 1100 -850 0 1 {name=lRB5Bm lab=RB5_2}
C {lab_pin.sym} 1080 -880 0 0 {name=lRB5Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 -760 0 0 {name=RB5C L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -790 0 1 {name=lRB5Cp lab=RB5_2}
C {lab_pin.sym} 1100 -730 0 1 {name=lRB5Cm lab=RB5_3}
C {lab_pin.sym} 1080 -760 0 0 {name=lRB5Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 -640 0 0 {name=RB5D L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -670 0 1 {name=lRB5Dp lab=RB5_3}
C {lab_pin.sym} 1100 -610 0 1 {name=lRB5Dm lab=RB5_4}
C {lab_pin.sym} 1080 -640 0 0 {name=lRB5Db lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 -520 0 0 {name=RB5E L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -550 0 1 {name=lRB5Ep lab=RB5_4}
C {lab_pin.sym} 1100 -490 0 1 {name=lRB5Em lab=RB5_5}
C {lab_pin.sym} 1080 -520 0 0 {name=lRB5Eb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 -400 0 0 {name=RB5F L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -430 0 1 {name=lRB5Fp lab=RB5_5}
C {lab_pin.sym} 1100 -370 0 1 {name=lRB5Fm lab=SB5}
C {lab_pin.sym} 1080 -400 0 0 {name=lRB5Fb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -280 0 0 {name=MB5[1:0] W=16 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -310 0 1 {name=l39 lab=SB5}
C {lab_pin.sym} 1060 -280 0 0 {name=l40 lab=IBIAS}
C {lab_pin.sym} 1100 -250 0 1 {name=l41 lab=NBT}
C {lab_pin.sym} 1100 -280 0 1 {name=l42 lab=VDDA}
T {5 uA into the tail reference, 2 units of 16/8 as MB0} 1120 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=MT0[2:0] W=24 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -130 0 1 {name=l43 lab=NBT}
C {lab_pin.sym} 1060 -100 0 0 {name=l44 lab=NBT}
C {lab_pin.sym} 1100 -70 0 1 {name=l45 lab=ST0}
C {lab_pin.sym} 1100 -100 0 1 {name=l46 lab=VSS}
T {tail reference 3 units of 24/12, W/L 72/12 in all: the 3:4 ratio of identical units to each tail gives IT = 6.7 uA, so IB + 2 IT holds the ring with the inputs at the rails near 8.8 MHz at ff_hot} 1120 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 200 0 0 {name=M1[15:0] W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 170 0 1 {name=l47 lab=D1}
C {lab_pin.sym} 260 200 0 0 {name=l48 lab=INP}
C {lab_pin.sym} 300 230 0 1 {name=l49 lab=S1}
C {lab_pin.sym} 300 200 0 1 {name=l50 lab=VSS}
T {pair 16 units of 10/4 a side, W/L 160/4 in all: weak inversion, low Vgs for the tail headroom at ss_cold, area for flicker; units for the common-centroid array} 320 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 200 0 0 {name=M2[15:0] W=10 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 170 0 1 {name=l51 lab=D2}
C {lab_pin.sym} 660 200 0 0 {name=l52 lab=INN}
C {lab_pin.sym} 700 230 0 1 {name=l53 lab=S2}
C {lab_pin.sym} 700 200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 300 0 0 {name=RSA L=21.67 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 1 {name=lRSAp lab=S1}
C {lab_pin.sym} 500 330 0 1 {name=lRSAm lab=RS_1}
C {lab_pin.sym} 480 300 0 0 {name=lRSAb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 300 0 0 {name=RSB L=21.67 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=lRSBp lab=RS_1}
C {lab_pin.sym} 600 330 0 1 {name=lRSBm lab=RS_2}
C {lab_pin.sym} 580 300 0 0 {name=lRSBb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 300 0 0 {name=RSC L=21.67 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 1 {name=lRSCp lab=RS_2}
C {lab_pin.sym} 700 330 0 1 {name=lRSCm lab=RS_3}
C {lab_pin.sym} 680 300 0 0 {name=lRSCb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 300 0 0 {name=RSD L=21.67 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 1 {name=lRSDp lab=RS_3}
C {lab_pin.sym} 800 330 0 1 {name=lRSDm lab=S2}
C {lab_pin.sym} 780 300 0 0 {name=lRSDb lab=VSS}
T {Rs 42.9k in four pieces of 10.7k, symmetric between S1 and S2: Reff = 1.22 Rs + 2/gm of 69k at tt and 74k at ss_cold, index 2 Vid/(Reff IB) = 0.43; it balances the deviation against the nonlinearity at ss_cold, where the ring compresses above 5 MHz} 420 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 440 0 0 {name=MT1[3:0] W=24 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 410 0 1 {name=l58 lab=S1}
C {lab_pin.sym} 260 440 0 0 {name=l59 lab=NBT}
C {lab_pin.sym} 300 470 0 1 {name=l60 lab=ST1}
C {lab_pin.sym} 300 440 0 1 {name=l61 lab=VSS}
T {tail 6.7 uA, 4 units of 24/12 a side, W/L 96/12 in all: Vdsat near 0.1 V for headroom, area for flicker; its noise reaches the output almost whole; units for the common-centroid array} 320 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 440 0 0 {name=MT2[3:0] W=24 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 410 0 1 {name=l62 lab=S2}
C {lab_pin.sym} 660 440 0 0 {name=l63 lab=NBT}
C {lab_pin.sym} 700 470 0 1 {name=l64 lab=ST2}
C {lab_pin.sym} 700 440 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 -520 0 0 {name=RL1A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -550 0 1 {name=lRL1Ap lab=VDDA}
C {lab_pin.sym} 1400 -490 0 1 {name=lRL1Am lab=RL1_1}
C {lab_pin.sym} 1380 -520 0 0 {name=lRL1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 -400 0 0 {name=RL1B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 1 {name=lRL1Bp lab=RL1_1}
C {lab_pin.sym} 1400 -370 0 1 {name=lRL1Bm lab=SL1}
C {lab_pin.sym} 1380 -400 0 0 {name=lRL1Bb lab=VSS}
T {25.7k in two pieces of 12.9k, as RL2, RC1, RC2, RM1 and RM2: 0.17 V at 6.7 uA, 0.28 V at +FS, what the load headroom at ss_cold allows} 1420 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 -280 0 0 {name=ML1[3:0] W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 -310 0 1 {name=l69 lab=SL1}
C {lab_pin.sym} 1360 -280 0 0 {name=l70 lab=D1}
C {lab_pin.sym} 1400 -250 0 1 {name=l71 lab=D1}
C {lab_pin.sym} 1400 -280 0 1 {name=l72 lab=VDDA}
T {load 4 units of 20/1 lvt a side, W/L 80/1 in all: Vsg 0.62 V at ss_cold keeps the pair saturated; L=1 because lvt Vth rises with L; units for the common-centroid array} 1420 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 -520 0 0 {name=RL2A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -550 0 1 {name=lRL2Ap lab=VDDA}
C {lab_pin.sym} 1700 -490 0 1 {name=lRL2Am lab=RL2_1}
C {lab_pin.sym} 1680 -520 0 0 {name=lRL2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1700 -400 0 0 {name=RL2B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -430 0 1 {name=lRL2Bp lab=RL2_1}
C {lab_pin.sym} 1700 -370 0 1 {name=lRL2Bm lab=SL2}
C {lab_pin.sym} 1680 -400 0 0 {name=lRL2Bb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -280 0 0 {name=ML2[3:0] W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -310 0 1 {name=l76 lab=SL2}
C {lab_pin.sym} 1660 -280 0 0 {name=l77 lab=D2}
C {lab_pin.sym} 1700 -250 0 1 {name=l78 lab=D2}
C {lab_pin.sym} 1700 -280 0 1 {name=l79 lab=VDDA}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 -520 0 0 {name=RC1A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -550 0 1 {name=lRC1Ap lab=VDDA}
C {lab_pin.sym} 2000 -490 0 1 {name=lRC1Am lab=RC1_1}
C {lab_pin.sym} 1980 -520 0 0 {name=lRC1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 -400 0 0 {name=RC1B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -430 0 1 {name=lRC1Bp lab=RC1_1}
C {lab_pin.sym} 2000 -370 0 1 {name=lRC1Bm lab=SC1}
C {lab_pin.sym} 1980 -400 0 0 {name=lRC1Bb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -280 0 0 {name=MC1[3:0] W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 -310 0 1 {name=l83 lab=SC1}
C {lab_pin.sym} 1960 -280 0 0 {name=l84 lab=D1}
C {lab_pin.sym} 2000 -250 0 1 {name=l85 lab=IOUT}
C {lab_pin.sym} 2000 -280 0 1 {name=l86 lab=VDDA}
T {copy of Id1 into the sum node, 4 units of 20/1 as ML1, matched to ML1 and RL1} 2020 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -520 0 0 {name=RC2A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -550 0 1 {name=lRC2Ap lab=VDDA}
C {lab_pin.sym} 2300 -490 0 1 {name=lRC2Am lab=RC2_1}
C {lab_pin.sym} 2280 -520 0 0 {name=lRC2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 -400 0 0 {name=RC2B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -430 0 1 {name=lRC2Bp lab=RC2_1}
C {lab_pin.sym} 2300 -370 0 1 {name=lRC2Bm lab=SC2}
C {lab_pin.sym} 2280 -400 0 0 {name=lRC2Bb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2280 -280 0 0 {name=MC2[3:0] W=20 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 -310 0 1 {name=l90 lab=SC2}
C {lab_pin.sym} 2260 -280 0 0 {name=l91 lab=D2}
C {lab_pin.sym} 2300 -250 0 1 {name=l92 lab=M2}
C {lab_pin.sym} 2300 -280 0 1 {name=l93 lab=VDDA}
T {copy of Id2 into the subtracting mirror, 4 units of 20/1 as ML2} 2320 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MM1[3:0] W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 70 0 1 {name=l94 lab=M2}
C {lab_pin.sym} 1960 100 0 0 {name=l95 lab=M2}
C {lab_pin.sym} 2000 130 0 1 {name=l96 lab=SM1}
C {lab_pin.sym} 2000 100 0 1 {name=l97 lab=VSS}
T {4 units of 8/8, W/L 32/8 in all: area for flicker, diode below 0.95 V at ss_cold so MC2 stays saturated; units of 8 um, short enough for the one substrate tap strip of their row} 2020 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 220 0 0 {name=RM1A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 190 0 1 {name=lRM1Ap lab=SM1}
C {lab_pin.sym} 2000 250 0 1 {name=lRM1Am lab=RM1_1}
C {lab_pin.sym} 1980 220 0 0 {name=lRM1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 340 0 0 {name=RM1B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 310 0 1 {name=lRM1Bp lab=RM1_1}
C {lab_pin.sym} 2000 370 0 1 {name=lRM1Bm lab=VSS}
C {lab_pin.sym} 1980 340 0 0 {name=lRM1Bb lab=VSS}
T {25.7k in two pieces: 0.17 V at 6.7 uA} 2020 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 100 0 0 {name=MM2[3:0] W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 70 0 1 {name=l101 lab=IOUT}
C {lab_pin.sym} 2260 100 0 0 {name=l102 lab=M2}
C {lab_pin.sym} 2300 130 0 1 {name=l103 lab=SM2}
C {lab_pin.sym} 2300 100 0 1 {name=l104 lab=VSS}
T {subtracts Id2 from the sum node, 4 units of 8/8 as MM1} 2320 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 220 0 0 {name=RM2A L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 190 0 1 {name=lRM2Ap lab=SM2}
C {lab_pin.sym} 2300 250 0 1 {name=lRM2Am lab=RM2_1}
C {lab_pin.sym} 2280 220 0 0 {name=lRM2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2300 340 0 0 {name=RM2B L=26.18 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 310 0 1 {name=lRM2Bp lab=RM2_1}
C {lab_pin.sym} 2300 370 0 1 {name=lRM2Bm lab=VSS}
C {lab_pin.sym} 2280 340 0 0 {name=lRM2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 40 0 0 {name=RT0A L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 10 0 1 {name=lRT0Ap lab=ST0}
C {lab_pin.sym} 1100 70 0 1 {name=lRT0Am lab=RT0_1}
C {lab_pin.sym} 1080 40 0 0 {name=lRT0Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 160 0 0 {name=RT0B L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 130 0 1 {name=lRT0Bp lab=RT0_1}
C {lab_pin.sym} 1100 190 0 1 {name=lRT0Bm lab=RT0_2}
C {lab_pin.sym} 1080 160 0 0 {name=lRT0Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 280 0 0 {name=RT0C L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 250 0 1 {name=lRT0Cp lab=RT0_2}
C {lab_pin.sym} 1100 310 0 1 {name=lRT0Cm lab=RT0_3}
C {lab_pin.sym} 1080 280 0 0 {name=lRT0Cb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 400 0 0 {name=RT0D L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 1 {name=lRT0Dp lab=RT0_3}
C {lab_pin.sym} 1100 430 0 1 {name=lRT0Dm lab=VSS}
C {lab_pin.sym} 1080 400 0 0 {name=lRT0Db lab=VSS}
T {8.2k in four pieces of 2.04k: 40 mV at 5 uA, as the tails} 1120 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 560 0 0 {name=RT1A L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 530 0 1 {name=lRT1Ap lab=ST1}
C {lab_pin.sym} 300 590 0 1 {name=lRT1Am lab=RT1_1}
C {lab_pin.sym} 280 560 0 0 {name=lRT1Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 680 0 0 {name=RT1B L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 650 0 1 {name=lRT1Bp lab=RT1_1}
C {lab_pin.sym} 300 710 0 1 {name=lRT1Bm lab=RT1_2}
C {lab_pin.sym} 280 680 0 0 {name=lRT1Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 800 0 0 {name=RT1C L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 1 {name=lRT1Cp lab=RT1_2}
C {lab_pin.sym} 300 830 0 1 {name=lRT1Cm lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=lRT1Cb lab=VSS}
T {6.1k in three pieces of RT0: 40 mV at 6.7 uA cuts the tail noise by 1.8 and leaves 100 mV above Vdsat at ss_cold} 320 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 560 0 0 {name=RT2A L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 530 0 1 {name=lRT2Ap lab=ST2}
C {lab_pin.sym} 700 590 0 1 {name=lRT2Am lab=RT2_1}
C {lab_pin.sym} 680 560 0 0 {name=lRT2Ab lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 680 0 0 {name=RT2B L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 650 0 1 {name=lRT2Bp lab=RT2_1}
C {lab_pin.sym} 700 710 0 1 {name=lRT2Bm lab=RT2_2}
C {lab_pin.sym} 680 680 0 0 {name=lRT2Bb lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 800 0 0 {name=RT2C L=3.22 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 770 0 1 {name=lRT2Cp lab=RT2_2}
C {lab_pin.sym} 700 830 0 1 {name=lRT2Cm lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=lRT2Cb lab=VSS}
