v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VR dir=inout}
T {VR} -75 -47 0 0 0.12 0.12 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
T {VSS} -75 -27 0 0 0.12 0.12 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
T {A} -75 -7 0 0 0.12 0.12 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Y dir=out}
T {Y} 40 -47 0 0 0.12 0.12 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBP dir=in}
T {VBP} -75 13 0 0 0.12 0.12 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=in}
T {VBN} -75 33 0 0 0.12 0.12 {}
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 65 0 0 0.2 0.2 {}
