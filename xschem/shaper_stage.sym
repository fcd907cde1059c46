v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname rl=@rl wn=@wn wp=@wp"
template="name=x1 rl=1.6u wn=4u wp=8.5u"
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
L 7 -80 0 -60 0 {}
T {IN} -56 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
L 7 60 0 80 0 {}
T {OUT} 56 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {@symname} 0 -26 0 0 0.18 0.18 {hcenter=true}
T {@name} 60 -48 0 1 0.25 0.25 {}
T {rl=@rl wn=@wn wp=@wp} -60 54 0 0 0.15 0.15 {}
