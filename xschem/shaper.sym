v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 -130 90 130 90 {}
L 4 -130 -80 -130 90 {}
L 4 130 -80 130 90 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
L 7 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VDDV dir=inout}
T {VDDV} -125 -64 0 0 0.2 0.2 {}
L 7 -150 -35 -130 -35 {}
B 5 -152.5 -37.5 -147.5 -32.5 {name=VSS dir=inout}
T {VSS} -125 -39 0 0 0.2 0.2 {}
L 7 -150 -10 -130 -10 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=PCLK dir=in}
T {PCLK} -125 -14 0 0 0.2 0.2 {}
L 7 -150 15 -130 15 {}
B 5 -152.5 12.5 -147.5 17.5 {name=DATA dir=in}
T {DATA} -125 11 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=PRE dir=in}
T {PRE} -125 36 0 0 0.2 0.2 {}
L 7 -150 65 -130 65 {}
B 5 -152.5 62.5 -147.5 67.5 {name=RSTN dir=in}
T {RSTN} -125 61 0 0 0.2 0.2 {}
L 7 130 -40 150 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=ANT dir=inout}
T {ANT} 125 -44 0 1 0.2 0.2 {}
L 7 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=WIN dir=out}
T {WIN} 125 -4 0 1 0.2 0.2 {}
