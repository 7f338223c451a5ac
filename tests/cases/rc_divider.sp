* rc divider stepped from a DC source
vin in 0 dc 1.0
r1 in out 1k
c1 out 0 1n
r2 out 0 1k
vref ref 0 dc 0.25
rref ref 0 1k
.subckt pad a
vpad a 0 dc 0.5
.ends pad
.ic v(out)=0
.end
