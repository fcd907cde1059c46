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
L 4 -130 275 130 275 {}
L 4 -130 -20 -130 275 {}
L 4 130 -20 130 275 {}
T {@symname} -60 -45 0 0 0.3 0.3 {}
T {@name} 135 -45 0 0 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=VDDV dir=inout}
T {VDDV} -125 -4 0 0 0.2 0.2 {}
L 7 -150 25 -130 25 {}
B 5 -152.5 22.5 -147.5 27.5 {name=VSS dir=inout}
T {VSS} -125 21 0 0 0.2 0.2 {}
L 7 -150 50 -130 50 {}
B 5 -152.5 47.5 -147.5 52.5 {name=CLK dir=in}
T {CLK} -125 46 0 0 0.2 0.2 {}
L 7 -150 75 -130 75 {}
B 5 -152.5 72.5 -147.5 77.5 {name=RSTN dir=in}
T {RSTN} -125 71 0 0 0.2 0.2 {}
L 7 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=RATE0 dir=in}
T {RATE0} -125 96 0 0 0.2 0.2 {}
L 7 -150 125 -130 125 {}
B 5 -152.5 122.5 -147.5 127.5 {name=RATE1 dir=in}
T {RATE1} -125 121 0 0 0.2 0.2 {}
L 7 -150 150 -130 150 {}
B 5 -152.5 147.5 -147.5 152.5 {name=PEN dir=in}
T {PEN} -125 146 0 0 0.2 0.2 {}
L 7 -150 175 -130 175 {}
B 5 -152.5 172.5 -147.5 177.5 {name=PCLK dir=out}
T {PCLK} -125 171 0 0 0.2 0.2 {}
L 7 -150 200 -130 200 {}
B 5 -152.5 197.5 -147.5 202.5 {name=PRE dir=out}
T {PRE} -125 196 0 0 0.2 0.2 {}
L 7 -150 225 -130 225 {}
B 5 -152.5 222.5 -147.5 227.5 {name=RATEQ0 dir=out}
T {RATEQ0} -125 221 0 0 0.2 0.2 {}
L 7 -150 250 -130 250 {}
B 5 -152.5 247.5 -147.5 252.5 {name=RATEQ1 dir=out}
T {RATEQ1} -125 246 0 0 0.2 0.2 {}
