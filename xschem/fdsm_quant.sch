v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quantizer: ring level sampled at 20 MHz, XOR of two successive samples} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p19 lab=VDDD}
C {iopin.sym} -300 -200 0 0 {name=p20 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p21 lab=CLK}
C {ipin.sym} -300 -120 0 0 {name=p22 lab=D}
C {opin.sym} -300 -80 0 0 {name=p23 lab=Y}
C {sky130_stdcells/dfxtp_1.sym} 100 0 0 0 {name=X1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -10 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 10 10 0 0 {name=l2 lab=D}
C {lab_pin.sym} 190 -10 0 1 {name=l3 lab=Q1}
C {sky130_stdcells/dfxtp_1.sym} 400 0 0 0 {name=X2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 -10 0 0 {name=l4 lab=CLK}
C {lab_pin.sym} 310 10 0 0 {name=l5 lab=Q1}
C {lab_pin.sym} 490 -10 0 1 {name=l6 lab=Q2}
C {sky130_stdcells/xor2_1.sym} 700 0 0 0 {name=X3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 640 -20 0 0 {name=l7 lab=Q1}
C {lab_pin.sym} 640 20 0 0 {name=l8 lab=Q2}
C {lab_pin.sym} 760 0 0 1 {name=l9 lab=Y}
T {kit cells, instantiated: Y is high when the ring changed level since the last clock} 0 80 0 0 0.15 0.15 {}
C {capa.sym} 300 150 0 0 {name=CW1 value=2f}
C {lab_pin.sym} 300 120 0 1 {name=lCW1p lab=Q1}
C {lab_pin.sym} 300 180 0 1 {name=lCW1m lab=VSS}
C {capa.sym} 600 150 0 0 {name=CW2 value=2f}
C {lab_pin.sym} 600 120 0 1 {name=lCW2p lab=Q2}
C {lab_pin.sym} 600 180 0 1 {name=lCW2m lab=VSS}
T {estimated wire loads} 320 190 0 0 0.15 0.15 {}
