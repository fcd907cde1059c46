v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -108 130 -108 {}
L 4 -130 107 130 107 {}
L 4 -130 -108 -130 107 {}
L 4 130 -108 130 107 {}
T {@symname} -60 -133 0 0 0.3 0.3 {}
T {@name} 135 -133 0 0 0.2 0.2 {}
L 7 -150 -88 -130 -88 {}
B 5 -152.5 -90.5 -147.5 -85.5 {name=VDDV dir=inout}
T {VDDV} -125 -92 0 0 0.2 0.2 {}
L 7 -150 -63 -130 -63 {}
B 5 -152.5 -65.5 -147.5 -60.5 {name=VSS dir=inout}
T {VSS} -125 -67 0 0 0.2 0.2 {}
L 7 -150 -38 -130 -38 {}
B 5 -152.5 -40.5 -147.5 -35.5 {name=ANT dir=inout}
T {ANT} -125 -42 0 0 0.2 0.2 {}
L 7 -150 -13 -130 -13 {}
B 5 -152.5 -15.5 -147.5 -10.5 {name=TEST dir=in}
T {TEST} -125 -17 0 0 0.2 0.2 {}
L 7 -150 12 -130 12 {}
B 5 -152.5 9.5 -147.5 14.5 {name=DRST dir=in}
T {DRST} -125 8 0 0 0.2 0.2 {}
L 7 -150 37 -130 37 {}
B 5 -152.5 34.5 -147.5 39.5 {name=WIN dir=in}
T {WIN} -125 33 0 0 0.2 0.2 {}
L 7 -150 62 -130 62 {}
B 5 -152.5 59.5 -147.5 64.5 {name=DET dir=out}
T {DET} -125 58 0 0 0.2 0.2 {}
