v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -83 130 -83 {}
L 4 -130 82 130 82 {}
L 4 -130 -83 -130 82 {}
L 4 130 -83 130 82 {}
T {@symname} -60 -108 0 0 0.3 0.3 {}
T {@name} 135 -108 0 0 0.2 0.2 {}
L 7 -150 -63 -130 -63 {}
B 5 -152.5 -65.5 -147.5 -60.5 {name=VDDV dir=inout}
T {VDDV} -125 -67 0 0 0.2 0.2 {}
L 7 -150 -38 -130 -38 {}
B 5 -152.5 -40.5 -147.5 -35.5 {name=VSS dir=inout}
T {VSS} -125 -42 0 0 0.2 0.2 {}
L 7 -150 -13 -130 -13 {}
B 5 -152.5 -15.5 -147.5 -10.5 {name=RATE0 dir=in}
T {RATE0} -125 -17 0 0 0.2 0.2 {}
L 7 -150 12 -130 12 {}
B 5 -152.5 9.5 -147.5 14.5 {name=RATE1 dir=in}
T {RATE1} -125 8 0 0 0.2 0.2 {}
L 7 -150 37 -130 37 {}
B 5 -152.5 34.5 -147.5 39.5 {name=ANT dir=inout}
T {ANT} -125 33 0 0 0.2 0.2 {}
