devnoise bench: flicker noise of a lone nfet_01v8 against the kit's exponent, the area law and NOIA

* W/L 4/2 and 8/4 at the same bias, drain current read by a noiseless CCVS
vg1 g1 0 dc 0.7 ac 1
vd1 d1 0 dc 0.9
xsmall d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
hsmall out1 0 vd1 1
vg2 g2 0 dc 0.7 ac 1
vd2 d2 0 dc 0.9
xlarge d2 g2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
hlarge out2 0 vd2 1

* W/L 10/6 deep in the linear region, where the flicker density follows NOIA in a closed form
vg3 g3 0 dc 1.0 ac 1
vd3 d3 0 dc 0.02
xlinear d3 g3 0 0 sky130_fd_pr__nfet_01v8 w=10 l=6 ad=2.9 as=2.9 pd=20.58 ps=20.58
hlinear out3 0 vd3 1

.control
noise v(out1) vg1 dec 1 1 10
noise v(out2) vg2 dec 1 1 10
* each run leaves its spectra and then its integrals: noise1 and noise3 hold the spectra
let ef_fit = log10((noise1.inoise_spectrum[0] / noise1.inoise_spectrum[1]) ^ 2)
let area_ratio = (noise1.inoise_spectrum[0] / noise3.inoise_spectrum[0]) ^ 2
let vg_small_nv = noise1.inoise_spectrum[0] * 1e9
print ef_fit area_ratio vg_small_nv
op
let linear_amps = -i(vd3)
let linear_vth = @m.xlinear.msky130_fd_pr__nfet_01v8[vth]
let linear_cgg = @m.xlinear.msky130_fd_pr__nfet_01v8[cgg]
print linear_amps linear_vth linear_cgg > devnoise_linear_op.txt
* the spectra are the plot before the integrals
noise v(out3) vg3 dec 1 1 10
setplot previous
let linear_sid = onoise_spectrum[0] ^ 2
print linear_sid > devnoise_linear_sid.txt
.endc
.end
