v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wni=@wni ngni=@ngni wpi=@wpi ngpi=@ngpi wn=@wn ngn=@ngn wp=@wp ngp=@ngp rw=@rw rl=@rl"
template="name=x1 wni=1.8u ngni=1 wpi=3.6u ngpi=1 wn=1.8u ngn=1 wp=5u ngp=2 rw=1u rl=2u"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 7 -40 -60 -40 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDDV dir=inout}
L 7 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
L 7 -90 0 -70 0 {}
T {F} -66 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=F dir=in}
L 7 70 -10 90 -10 {}
T {G} 66 -16 0 1 0.2 0.2 {}
B 5 87.5 -12.5 92.5 -7.5 {name=G dir=out}
L 7 70 10 90 10 {}
T {H} 66 4 0 1 0.2 0.2 {}
B 5 87.5 7.5 92.5 12.5 {name=H dir=out}
T {@symname} 0 -36 0 0 0.18 0.18 {hcenter=true}
T {@name} 70 -58 0 1 0.25 0.25 {}
T {wni=@wni ngni=@ngni wpi=@wpi ngpi=@ngpi} -70 64 0 0 0.15 0.15 {}
T {wn=@wn ngn=@ngn wp=@wp ngp=@ngp} -70 75 0 0 0.15 0.15 {}
T {rw=@rw rl=@rl} -70 86 0 0 0.15 0.15 {}
