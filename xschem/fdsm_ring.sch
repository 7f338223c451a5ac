v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five-stage current-starved ring and its Vbp and Vbn bias} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p19 lab=VDDA}
C {iopin.sym} -300 -200 0 0 {name=p20 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p21 lab=IIN}
C {opin.sym} -300 -120 0 0 {name=p22 lab=OUT}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=RP L=23.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=lRPp lab=VDDA}
C {lab_pin.sym} 0 -170 0 1 {name=lRPm lab=RPD}
C {lab_pin.sym} -20 -200 0 0 {name=lRPb lab=VSS}
T {12k: 0.12 V at 10 uA, as in every stage} 20 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -80 0 0 {name=MPD W=48 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -50 0 1 {name=l1d lab=IIN}
C {lab_pin.sym} -40 -80 0 0 {name=l1g lab=IIN}
C {lab_pin.sym} 0 -110 0 1 {name=l1s lab=RPD}
C {lab_pin.sym} 0 -80 0 1 {name=l1b lab=VDDA}
T {Vbp diode takes the DAC current; lvt 48/3, the starve ratio with area for flicker, leaves the DAC base 0.22 V of headroom at ss_cold, code 31 and +FS} 20 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -200 0 0 {name=RQ L=23.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 1 {name=lRQp lab=VDDA}
C {lab_pin.sym} 300 -170 0 1 {name=lRQm lab=RPQ}
C {lab_pin.sym} 280 -200 0 0 {name=lRQb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -80 0 0 {name=MPQ W=48 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -50 0 1 {name=l2d lab=VBN}
C {lab_pin.sym} 260 -80 0 0 {name=l2g lab=IIN}
C {lab_pin.sym} 300 -110 0 1 {name=l2s lab=RPQ}
C {lab_pin.sym} 300 -80 0 1 {name=l2b lab=VDDA}
T {copy into the Vbn branch} 320 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=MND W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 50 0 1 {name=l3d lab=VBN}
C {lab_pin.sym} 260 80 0 0 {name=l3g lab=VBN}
C {lab_pin.sym} 300 110 0 1 {name=l3s lab=RND}
C {lab_pin.sym} 300 80 0 1 {name=l3b lab=VSS}
T {Vbn diode 20/20, drawn as two fingers: the starve ratio with 2.8 times the area of 12/12, which more than halves its flicker power} 320 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 0 0 {name=RN L=15.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 1 {name=lRNp lab=RND}
C {lab_pin.sym} 300 230 0 1 {name=lRNm lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=lRNb lab=VSS}
T {8k: lowers Vbn so that the Vbn copy keeps 0.1 V above saturation at ss_cold, code 31, +FS} 320 240 0 0 0.15 0.15 {}
C {fdsm_stage.sym} 700 0 0 0 {name=X1}
C {lab_pin.sym} 600 -40 0 0 {name=ls1a lab=VDDA}
C {lab_pin.sym} 600 -20 0 0 {name=ls1b lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=ls1c lab=OUT}
C {lab_pin.sym} 800 -40 0 1 {name=ls1d lab=N1}
C {lab_pin.sym} 600 20 0 0 {name=ls1e lab=IIN}
C {lab_pin.sym} 600 40 0 0 {name=ls1f lab=VBN}
C {fdsm_stage.sym} 1000 0 0 0 {name=X2}
C {lab_pin.sym} 900 -40 0 0 {name=ls2a lab=VDDA}
C {lab_pin.sym} 900 -20 0 0 {name=ls2b lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=ls2c lab=N1}
C {lab_pin.sym} 1100 -40 0 1 {name=ls2d lab=N2}
C {lab_pin.sym} 900 20 0 0 {name=ls2e lab=IIN}
C {lab_pin.sym} 900 40 0 0 {name=ls2f lab=VBN}
C {fdsm_stage.sym} 1300 0 0 0 {name=X3}
C {lab_pin.sym} 1200 -40 0 0 {name=ls3a lab=VDDA}
C {lab_pin.sym} 1200 -20 0 0 {name=ls3b lab=VSS}
C {lab_pin.sym} 1200 0 0 0 {name=ls3c lab=N2}
C {lab_pin.sym} 1400 -40 0 1 {name=ls3d lab=N3}
C {lab_pin.sym} 1200 20 0 0 {name=ls3e lab=IIN}
C {lab_pin.sym} 1200 40 0 0 {name=ls3f lab=VBN}
C {fdsm_stage.sym} 1600 0 0 0 {name=X4}
C {lab_pin.sym} 1500 -40 0 0 {name=ls4a lab=VDDA}
C {lab_pin.sym} 1500 -20 0 0 {name=ls4b lab=VSS}
C {lab_pin.sym} 1500 0 0 0 {name=ls4c lab=N3}
C {lab_pin.sym} 1700 -40 0 1 {name=ls4d lab=N4}
C {lab_pin.sym} 1500 20 0 0 {name=ls4e lab=IIN}
C {lab_pin.sym} 1500 40 0 0 {name=ls4f lab=VBN}
C {fdsm_stage.sym} 1900 0 0 0 {name=X5}
C {lab_pin.sym} 1800 -40 0 0 {name=ls5a lab=VDDA}
C {lab_pin.sym} 1800 -20 0 0 {name=ls5b lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=ls5c lab=N4}
C {lab_pin.sym} 2000 -40 0 1 {name=ls5d lab=OUT}
C {lab_pin.sym} 1800 20 0 0 {name=ls5e lab=IIN}
C {lab_pin.sym} 1800 40 0 0 {name=ls5f lab=VBN}
T {OUT is the tap of the fifth stage; the buffer loads it with about 3 fF} 700 100 0 0 0.15 0.15 {}
