* cells of a bench, one of them flattened by the extraction
.subckt fdsm_buf VDDA VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends fdsm_buf
.subckt fdsm_quant VDDD VSS CLK D Y
X0 x1_q VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends fdsm_quant
