* a hierarchical block as xschem writes it
.subckt fdsm_vco VDDA VSS IIN OUT
X1 VDDA VSS IIN IDAC fdsm_dac
X2 VDDA VSS IDAC OUT fdsm_ring
.ends
.subckt fdsm_ring VDDA VSS IIN OUT
XMND VBN VBN RND VSS sky130_fd_pr__nfet_01v8 l=12 w=12
.ends
