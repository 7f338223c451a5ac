v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDDA dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IIN dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=IOUT dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM[4] dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM[3] dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM[2] dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM[1] dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM[0] dir=in}
T {@symname} -60 -125 0 0 0.25 0.25 {}
T {@name} -60 105 0 0 0.2 0.2 {}
T {VDDA} -75 -87 0 0 0.12 0.12 {}
T {VSS} -75 -67 0 0 0.12 0.12 {}
T {IIN} -75 -47 0 0 0.12 0.12 {}
T {IOUT} 45 -27 0 0 0.12 0.12 {}
T {TRIM[4]} -75 -7 0 0 0.12 0.12 {}
T {TRIM[3]} -75 13 0 0 0.12 0.12 {}
T {TRIM[2]} -75 33 0 0 0.12 0.12 {}
T {TRIM[1]} -75 53 0 0 0.12 0.12 {}
T {TRIM[0]} -75 73 0 0 0.12 0.12 {}
