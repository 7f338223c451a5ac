v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 -80 90 80 90 {}
L 4 -80 -90 -80 90 {}
L 4 80 -90 80 90 {}
L 4 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDDA dir=inout}
T {VDDA} -75 -77 0 0 0.12 0.12 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
T {VSS} -75 -57 0 0 0.12 0.12 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IIN dir=inout}
T {IIN} -75 -37 0 0 0.12 0.12 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM[4] dir=in}
T {TRIM[4]} -75 -17 0 0 0.12 0.12 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM[3] dir=in}
T {TRIM[3]} -75 3 0 0 0.12 0.12 {}
L 4 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM[2] dir=in}
T {TRIM[2]} -75 23 0 0 0.12 0.12 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=TRIM[1] dir=in}
T {TRIM[1]} -75 43 0 0 0.12 0.12 {}
L 4 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=TRIM[0] dir=in}
T {TRIM[0]} -75 63 0 0 0.12 0.12 {}
L 4 100 -70 80 -70 {}
B 5 97.5 -72.5 102.5 -67.5 {name=OUT dir=out}
T {OUT} 40 -77 0 0 0.12 0.12 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VR dir=inout}
T {VR} 50 -57 0 0 0.12 0.12 {}
T {@symname} -60 -115 0 0 0.25 0.25 {}
T {@name} -60 95 0 0 0.2 0.2 {}
