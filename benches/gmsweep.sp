gmsweep bench: transconductor output current against the differential input, loaded by the VCO

* supplies and bias
vdda vdda 0 {vdd}
iibias ibias 0 dc 5u
ribias ibias 0 10meg

* differential input around 1.0 V, through the bench source impedance
vid vid 0 dc 0
einp inp_drive 0 value={1.0 + v(vid)/2}
rinp inp_drive inp 1k
einn inn_drive 0 value={1.0 - v(vid)/2}
rinn inn_drive inn 1k

* the VCO at code 12 on its regulated rail is the load; vsum reads the sum current on its way
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc {vdd}
vtrim2 trim2 0 dc {vdd}
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
xgm vdda 0 inp inn ibias isum fdsm_gm
vsum isum iin 0
xreg vdda 0 ibias vr fdsm_reg
xvco vdda 0 iin trim4 trim3 trim2 trim1 trim0 ring vr fdsm_vco

* one point past +FS, so that the measure at +0.3 V lies inside the sweep
.dc vid -0.3 0.3375 0.0375
.meas dc iminus find i(vsum) at=-0.3
.meas dc izero find i(vsum) at=0
.meas dc iplus find i(vsum) at=0.3
.meas dc reff_kohm param='1.2e-3 / (iplus - iminus)'
.meas dc ib_ua param='izero * 1e6'
.end
