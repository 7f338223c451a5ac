v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-starved inverter with its load capacitor} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p19 lab=VR}
C {iopin.sym} -300 -200 0 0 {name=p20 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p21 lab=A}
C {opin.sym} -300 -120 0 0 {name=p22 lab=Y}
C {ipin.sym} -300 -80 0 0 {name=p23 lab=VBP}
C {ipin.sym} -300 -40 0 0 {name=p24 lab=VBN}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=RP L=15.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=lRPp lab=VR}
C {lab_pin.sym} 0 -170 0 1 {name=lRPm lab=RPS}
C {lab_pin.sym} -20 -200 0 0 {name=lRPb lab=VSS}
T {8k: 0.08 V at 10 uA, matched to the bias branches; 12k left the DAC base short of headroom on the regulated rail at low resistance} 20 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -80 0 0 {name=MPS W=48 L=1.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -50 0 1 {name=l1d lab=SP}
C {lab_pin.sym} -40 -80 0 0 {name=l1g lab=VBP}
C {lab_pin.sym} 0 -110 0 1 {name=l1s lab=RPS}
C {lab_pin.sym} 0 -80 0 1 {name=l1b lab=VR}
T {starve 48/1.5 lvt: the Vbp diode's W/L in a small drain, since a large drain shares its charge with the load and runs the ring fast} 20 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -20 40 0 0 {name=MPI W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 70 0 1 {name=l2d lab=Y}
C {lab_pin.sym} -40 40 0 0 {name=l2g lab=A}
C {lab_pin.sym} 0 10 0 1 {name=l2s lab=SP}
C {lab_pin.sym} 0 40 0 1 {name=l2b lab=VR}
T {switches at minimum length, little charge beside the load; the pmos is 6 wide, since at 2 it kept too little Vsg near +FS on the rail at ss, 0 C with low resistors and bent the tuning curve, and stays pfet_01v8, whose drive rising with VR offsets the swing, so the ring follows its rail less than with lvt} 20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 160 0 0 {name=MNI W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 130 0 1 {name=l3d lab=Y}
C {lab_pin.sym} -40 160 0 0 {name=l3g lab=A}
C {lab_pin.sym} 0 190 0 1 {name=l3s lab=SN}
C {lab_pin.sym} 0 160 0 1 {name=l3b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 280 0 0 {name=MNS W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 250 0 1 {name=l4d lab=SN}
C {lab_pin.sym} -40 280 0 0 {name=l4g lab=VBN}
C {lab_pin.sym} 0 310 0 1 {name=l4s lab=RNS}
C {lab_pin.sym} 0 280 0 1 {name=l4b lab=VSS}
T {starve 8/2 lvt: the Vbn diode's W/L in a small drain, lvt as the diode} 20 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 400 0 0 {name=RN L=15.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=lRNp lab=RNS}
C {lab_pin.sym} 0 430 0 1 {name=lRNm lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=lRNb lab=VSS}
T {8k, matched to the Vbn diode's} 20 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CL model=cap_mim_m3_1 W=10.47 L=10.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=lclp lab=Y}
C {lab_pin.sym} 300 130 0 1 {name=lclm lab=VSS}
T {MIM 10.47 x 10.47, about 230 fF: with the drawn wiring on each ring node it sets 5 MHz near mid-code on the regulated rail, where the ring runs about 10 % faster than on VDDA} 320 140 0 0 0.15 0.15 {}
