v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDDA dir=inout}
T {VDDA} -75 -57 0 0 0.12 0.12 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
T {VSS} -75 -37 0 0 0.12 0.12 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=IBIAS dir=in}
T {IBIAS} -75 -17 0 0 0.12 0.12 {}
L 4 100 -50 80 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VR dir=inout}
T {VR} 40 -57 0 0 0.12 0.12 {}
T {@symname} -60 -95 0 0 0.25 0.25 {}
T {@name} -60 75 0 0 0.2 0.2 {}
