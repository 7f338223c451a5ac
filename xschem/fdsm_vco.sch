v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO: ratiometric trim DAC feeding the starved ring} 0 -300 0 0 0.4 0.4 {}
T {the ring and its starve bias run on the regulated rail VR; the DAC's turnaround stays on VDDA} 0 -250 0 0 0.15 0.15 {}
C {iopin.sym} -300 -240 0 0 {name=p19 lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p20 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p21 lab=IIN}
C {ipin.sym} -300 -120 0 0 {name=p22 lab=TRIM[4]}
C {ipin.sym} -300 -80 0 0 {name=p23 lab=TRIM[3]}
C {ipin.sym} -300 -40 0 0 {name=p24 lab=TRIM[2]}
C {ipin.sym} -300 0 0 0 {name=p25 lab=TRIM[1]}
C {ipin.sym} -300 40 0 0 {name=p26 lab=TRIM[0]}
C {opin.sym} -300 80 0 0 {name=p27 lab=OUT}
C {iopin.sym} -300 120 0 0 {name=p28 lab=VR}
C {fdsm_dac.sym} 200 0 0 0 {name=X1}
C {lab_pin.sym} 100 -80 0 0 {name=ld0 lab=VDDA}
C {lab_pin.sym} 100 -60 0 0 {name=ld1 lab=VSS}
C {lab_pin.sym} 100 -40 0 0 {name=ld2 lab=IIN}
C {lab_pin.sym} 300 -20 0 1 {name=ldo lab=IDAC}
C {lab_pin.sym} 100 0 0 0 {name=ldt4 lab=TRIM[4]}
C {lab_pin.sym} 100 20 0 0 {name=ldt3 lab=TRIM[3]}
C {lab_pin.sym} 100 40 0 0 {name=ldt2 lab=TRIM[2]}
C {lab_pin.sym} 100 60 0 0 {name=ldt1 lab=TRIM[1]}
C {lab_pin.sym} 100 80 0 0 {name=ldt0 lab=TRIM[0]}
C {fdsm_ring.sym} 600 0 0 0 {name=X2}
C {lab_pin.sym} 500 -20 0 0 {name=lr0 lab=VR}
C {lab_pin.sym} 500 0 0 0 {name=lr1 lab=VSS}
C {lab_pin.sym} 500 20 0 0 {name=lr2 lab=IDAC}
C {lab_pin.sym} 700 -20 0 1 {name=lr3 lab=OUT}
