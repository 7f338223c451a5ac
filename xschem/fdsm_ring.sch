v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {five-stage current-starved ring and its Vbp and Vbn bias} 0 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -240 0 0 {name=p19 lab=VR}
C {iopin.sym} -300 -200 0 0 {name=p20 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p21 lab=IIN}
C {opin.sym} -300 -120 0 0 {name=p22 lab=OUT}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=RP L=15.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=lRPp lab=VR}
C {lab_pin.sym} 0 -170 0 1 {name=lRPm lab=RPD}
C {lab_pin.sym} -20 -200 0 0 {name=lRPb lab=VSS}
T {8k: 0.08 V at 10 uA, as in every stage} 20 -240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -80 0 0 {name=MPD W=96 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 -50 0 1 {name=l1d lab=IIN}
C {lab_pin.sym} -40 -80 0 0 {name=l1g lab=IIN}
C {lab_pin.sym} 0 -110 0 1 {name=l1s lab=RPD}
C {lab_pin.sym} 0 -80 0 1 {name=l1b lab=VR}
T {Vbp diode takes the DAC current; lvt 96/3, the W/L of each stage's 48/1.5 starve device with area for flicker, with 8k leaves the DAC base 76 mV of headroom on a rail of 1.3 V at ss, 0 C, low resistors, code 31 and +FS} 20 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -200 0 0 {name=RQ L=15.7 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 1 {name=lRQp lab=VR}
C {lab_pin.sym} 300 -170 0 1 {name=lRQm lab=RPQ}
C {lab_pin.sym} 280 -200 0 0 {name=lRQb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -80 0 0 {name=MPQ W=96 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -50 0 1 {name=l2d lab=VBN}
C {lab_pin.sym} 260 -80 0 0 {name=l2g lab=IIN}
C {lab_pin.sym} 300 -110 0 1 {name=l2s lab=RPQ}
C {lab_pin.sym} 300 -80 0 1 {name=l2b lab=VR}
T {copy into the Vbn branch} 320 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 80 0 0 {name=MND W=40 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 50 0 1 {name=l3d lab=VBN}
C {lab_pin.sym} 260 80 0 0 {name=l3g lab=VBN}
C {lab_pin.sym} 300 110 0 1 {name=l3s lab=RND}
C {lab_pin.sym} 300 80 0 1 {name=l3b lab=VSS}
T {Vbn diode lvt 40/10, drawn as two fingers: the W/L of each stage's 8/2 starve device with the area of 20/20 for flicker, and 0.2 V less Vgs than a 20/20 nfet_01v8, which the Vbn copy needs on the regulated rail} 320 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 200 0 0 {name=RN L=15.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 170 0 1 {name=lRNp lab=RND}
C {lab_pin.sym} 300 230 0 1 {name=lRNm lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=lRNb lab=VSS}
T {8k, matched to each stage's} 320 240 0 0 0.15 0.15 {}
C {fdsm_stage.sym} 700 0 0 0 {name=X1}
C {lab_pin.sym} 600 -40 0 0 {name=ls1a lab=VR}
C {lab_pin.sym} 600 -20 0 0 {name=ls1b lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=ls1c lab=OUT}
C {lab_pin.sym} 800 -40 0 1 {name=ls1d lab=N1}
C {lab_pin.sym} 600 20 0 0 {name=ls1e lab=IIN}
C {lab_pin.sym} 600 40 0 0 {name=ls1f lab=VBN}
C {fdsm_stage.sym} 1000 0 0 0 {name=X2}
C {lab_pin.sym} 900 -40 0 0 {name=ls2a lab=VR}
C {lab_pin.sym} 900 -20 0 0 {name=ls2b lab=VSS}
C {lab_pin.sym} 900 0 0 0 {name=ls2c lab=N1}
C {lab_pin.sym} 1100 -40 0 1 {name=ls2d lab=N2}
C {lab_pin.sym} 900 20 0 0 {name=ls2e lab=IIN}
C {lab_pin.sym} 900 40 0 0 {name=ls2f lab=VBN}
C {fdsm_stage.sym} 1300 0 0 0 {name=X3}
C {lab_pin.sym} 1200 -40 0 0 {name=ls3a lab=VR}
C {lab_pin.sym} 1200 -20 0 0 {name=ls3b lab=VSS}
C {lab_pin.sym} 1200 0 0 0 {name=ls3c lab=N2}
C {lab_pin.sym} 1400 -40 0 1 {name=ls3d lab=N3}
C {lab_pin.sym} 1200 20 0 0 {name=ls3e lab=IIN}
C {lab_pin.sym} 1200 40 0 0 {name=ls3f lab=VBN}
C {fdsm_stage.sym} 1600 0 0 0 {name=X4}
C {lab_pin.sym} 1500 -40 0 0 {name=ls4a lab=VR}
C {lab_pin.sym} 1500 -20 0 0 {name=ls4b lab=VSS}
C {lab_pin.sym} 1500 0 0 0 {name=ls4c lab=N3}
C {lab_pin.sym} 1700 -40 0 1 {name=ls4d lab=N4}
C {lab_pin.sym} 1500 20 0 0 {name=ls4e lab=IIN}
C {lab_pin.sym} 1500 40 0 0 {name=ls4f lab=VBN}
C {fdsm_stage.sym} 1900 0 0 0 {name=X5}
C {lab_pin.sym} 1800 -40 0 0 {name=ls5a lab=VR}
C {lab_pin.sym} 1800 -20 0 0 {name=ls5b lab=VSS}
C {lab_pin.sym} 1800 0 0 0 {name=ls5c lab=N4}
C {lab_pin.sym} 2000 -40 0 1 {name=ls5d lab=OUT}
C {lab_pin.sym} 1800 20 0 0 {name=ls5e lab=IIN}
C {lab_pin.sym} 1800 40 0 0 {name=ls5f lab=VBN}
T {OUT is the tap of the fifth stage; the buffer loads it with about 3 fF} 700 100 0 0 0.15 0.15 {}
