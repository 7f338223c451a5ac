* fdsm_core: transconductor, regulated ring rail, trim DAC and ring, buffer and quantizer

.subckt fdsm_core VDDA VDDD VSS INP INN IBIAS CLK TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] Y
xgm VDDA VSS INP INN IBIAS ISUM fdsm_gm
xreg VDDA VSS IBIAS VR fdsm_reg
xvco VDDA VSS ISUM TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0] RING VR fdsm_vco
xbuf VDDA VSS RING D VR fdsm_buf
xquant VDDD VSS CLK D Y fdsm_quant

* estimated wire loads between the blocks, until the core is drawn
cisum ISUM VSS 30f
cvr VR VSS 30f
cring RING VSS 8f
cd D VSS 8f
cy Y VSS 5f
.ends fdsm_core
