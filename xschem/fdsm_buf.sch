v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level-restoring buffer from the ring tap to the quantizer} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p19 lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p20 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p21 lab=A}
C {opin.sym} -300 -120 0 0 {name=p22 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} -20 -80 0 0 {name=MP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -50 0 1 {name=l1d lab=YB}
C {lab_pin.sym} -40 -80 0 0 {name=l1g lab=A}
C {lab_pin.sym} 0 -110 0 1 {name=l1s lab=VDDA}
C {lab_pin.sym} 0 -80 0 1 {name=l1b lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=MN1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 50 0 1 {name=l2d lab=YB}
C {lab_pin.sym} -40 80 0 0 {name=l2g lab=A}
C {lab_pin.sym} 0 110 0 1 {name=l2s lab=VSS}
C {lab_pin.sym} 0 80 0 1 {name=l2b lab=VSS}
T {long channel 0.42/1 and 0.42/2 limits the crowbar current on the slow ring edges and loads the ring with about 3 fF} 20 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -80 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -50 0 1 {name=l3d lab=Y}
C {lab_pin.sym} 260 -80 0 0 {name=l3g lab=YB}
C {lab_pin.sym} 300 -110 0 1 {name=l3s lab=VDDA}
C {lab_pin.sym} 300 -80 0 1 {name=l3b lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=MN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 50 0 1 {name=l4d lab=Y}
C {lab_pin.sym} 260 80 0 0 {name=l4g lab=YB}
C {lab_pin.sym} 300 110 0 1 {name=l4s lab=VSS}
C {lab_pin.sym} 300 80 0 1 {name=l4b lab=VSS}
T {1/0.15 and 0.5/0.15: sub-ns edge into one dfxtp_1 D pin} 320 130 0 0 0.15 0.15 {}
C {capa.sym} 600 0 0 0 {name=CW value=2f}
C {lab_pin.sym} 600 -30 0 1 {name=lCWp lab=YB}
C {lab_pin.sym} 600 30 0 1 {name=lCWm lab=VSS}
T {estimated wire load} 620 40 0 0 0.15 0.15 {}
