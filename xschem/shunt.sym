v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 125 130 125 {}
L 4 -130 -20 -130 125 {}
L 4 130 -20 130 125 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 135 -45 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDV dir=inout}
T {VDDV} -125 -4 0 0 0.2 0.2 {}
L 7 -150 25 -130 25 {}
B 5 -152.5 22.5 -147.5 27.5 {name=VSS dir=inout}
T {VSS} -125 21 0 0 0.2 0.2 {}
L 7 -150 50 -130 50 {}
B 5 -152.5 47.5 -147.5 52.5 {name=RATEQ0 dir=in}
T {RATEQ0} -125 46 0 0 0.2 0.2 {}
L 7 -150 75 -130 75 {}
B 5 -152.5 72.5 -147.5 77.5 {name=RATEQ1 dir=in}
T {RATEQ1} -125 71 0 0 0.2 0.2 {}
L 7 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=ANT dir=inout}
T {ANT} -125 96 0 0 0.2 0.2 {}
