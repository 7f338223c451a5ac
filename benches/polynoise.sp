polynoise bench: thermal noise of a lone res_high_po against an ideal resistor of its value

* the resistor under test, filtered by 1 pF
vin in 0 dc 0 ac 1
xdut in out 0 sky130_fd_pr__res_high_po w=1 l=100
cout out 0 1p

* an ideal resistor set to the same value, and a copy of the resistor that reads that value at 1 V
vref in_ref 0 dc 0 ac 1
rref in_ref out_ref 30k
cref out_ref 0 1p
vread read 0 dc 1
xcopy read 0 0 sky130_fd_pr__res_high_po w=1 l=100

.control
op
let resistance_kohm = 1e-3 / abs(i(vread))
alter rref $&resistance_kohm*1000
noise v(out) vin lin 1 1k 1k
noise v(out_ref) vref lin 1 1k 1k
* one point each, so each run leaves one plot of spectral density: noise1, then noise2
let poly_noise_ratio = (noise1.onoise_spectrum / noise2.onoise_spectrum) ^ 2
let resistance_kohm = op1.resistance_kohm
print resistance_kohm poly_noise_ratio
.endc
.end
