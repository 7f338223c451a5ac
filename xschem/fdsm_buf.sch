v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level-restoring buffer from the ring tap on VR to the quantizer on VDDA} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=A}
C {opin.sym} -300 -120 0 0 {name=p4 lab=Y}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=VR}
C {sky130_fd_pr/pfet_01v8.sym} -20 -80 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -50 0 1 {name=l1 lab=YB}
C {lab_pin.sym} -40 -80 0 0 {name=l2 lab=A}
C {lab_pin.sym} 0 -110 0 1 {name=l3 lab=VR}
C {lab_pin.sym} 0 -80 0 1 {name=l4 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=MN1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 50 0 1 {name=l5 lab=YB}
C {lab_pin.sym} -40 80 0 0 {name=l6 lab=A}
C {lab_pin.sym} 0 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 0 80 0 1 {name=l8 lab=VSS}
T {long channel 0.42/1 and 0.42/2 on VR: limits the crowbar current on the slow ring edges and loads the ring with about 3 fF; on VR the ring's high level turns MP1 fully off} 20 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -80 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -50 0 1 {name=l9 lab=YA}
C {lab_pin.sym} 260 -80 0 0 {name=l10 lab=YB}
C {lab_pin.sym} 300 -110 0 1 {name=l11 lab=VR}
C {lab_pin.sym} 300 -80 0 1 {name=l12 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 50 0 1 {name=l13 lab=YA}
C {lab_pin.sym} 260 80 0 0 {name=l14 lab=YB}
C {lab_pin.sym} 300 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 300 80 0 1 {name=l16 lab=VSS}
T {minimum inverter: the true phase for the level shifter} 320 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 -80 0 0 {name=MPL1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -50 0 1 {name=l17 lab=LB}
C {lab_pin.sym} 560 -80 0 0 {name=l18 lab=LT}
C {lab_pin.sym} 600 -110 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 600 -80 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 880 -80 0 0 {name=MPL2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -50 0 1 {name=l21 lab=LT}
C {lab_pin.sym} 860 -80 0 0 {name=l22 lab=LB}
C {lab_pin.sym} 900 -110 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 900 -80 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 580 80 0 0 {name=MNL1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 50 0 1 {name=l25 lab=LB}
C {lab_pin.sym} 560 80 0 0 {name=l26 lab=YA}
C {lab_pin.sym} 600 110 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 600 80 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 80 0 0 {name=MNL2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 50 0 1 {name=l29 lab=LT}
C {lab_pin.sym} 860 80 0 0 {name=l30 lab=YB}
C {lab_pin.sym} 900 110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 900 80 0 1 {name=l32 lab=VSS}
T {cross-coupled 0.42/1 over 1/0.15: the pull-downs win with their gates at VR, down to 1.2 V; current flows only while the pair flips} 620 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -80 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 -50 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 1160 -80 0 0 {name=l34 lab=LB}
C {lab_pin.sym} 1200 -110 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1200 -80 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1180 80 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 50 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 1160 80 0 0 {name=l38 lab=LB}
C {lab_pin.sym} 1200 110 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1200 80 0 1 {name=l40 lab=VSS}
T {1/0.15 and 0.5/0.15: sub-ns edge into one dfxtp_1 D pin} 1220 130 0 0 0.15 0.15 {}
C {capa.sym} 1500 0 0 0 {name=CW value=2f}
C {lab_pin.sym} 1500 -30 0 1 {name=l41 lab=YB}
C {lab_pin.sym} 1500 30 0 1 {name=l42 lab=VSS}
T {estimated wire load} 1520 40 0 0 0.15 0.15 {}
