* a block flattened by the extraction
.subckt fdsm_vco VDDA VSS IIN OUT
X29 x2_vbn idac x2_rpq VDDA sky130_fd_pr__pfet_01v8_lvt w=24 l=3
X44 x2_vbn x2_vbn x2_rnd VSS sky130_fd_pr__nfet_01v8 w=12 l=12
.ends fdsm_vco
