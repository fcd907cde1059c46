v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wp=@wp ngp=@ngp wn=@wn ngn=@ngn"
template="name=x1 wp=8.5u ngp=3 wn=3.6u ngn=1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
L 7 -40 -50 -40 -30 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=VDDV dir=inout}
L 7 -40 30 -40 50 {}
B 5 -42.5 47.5 -37.5 52.5 {name=VSS dir=inout}
L 7 -80 -10 -60 -10 {}
T {GP} -56 -16 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=GP dir=in}
L 7 -80 10 -60 10 {}
T {GN} -56 4 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=GN dir=in}
L 7 60 0 80 0 {}
T {X} 56 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=inout}
T {@symname} 0 -26 0 0 0.18 0.18 {hcenter=true}
T {@name} 60 -48 0 1 0.25 0.25 {}
T {wp=@wp ngp=@ngp wn=@wn ngn=@ngn} -60 54 0 0 0.15 0.15 {}
