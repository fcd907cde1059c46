v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wtn=@wtn ngtn=@ngtn wtp=@wtp ngtp=@ngtp wun=@wun ngun=@ngun wup=@wup ngup=@ngup wvn=@wvn ngvn=@ngvn wvp=@wvp ngvp=@ngvp"
template="name=x1 wtn=6u ngtn=2 wtp=11u ngtp=3 wun=11u ngun=3 wup=20u ngup=5 wvn=4u ngvn=1 wvp=7u ngvp=2"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 7 -40 -70 -40 -50 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDDV dir=inout}
L 7 -40 50 -40 70 {}
B 5 -42.5 67.5 -37.5 72.5 {name=VSS dir=inout}
L 7 -90 0 -70 0 {}
T {C} -66 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=C dir=in}
L 7 70 -40 90 -40 {}
T {TP} 66 -46 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=TP dir=out}
L 7 70 0 90 0 {}
T {TN} 66 -6 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=TN dir=out}
L 7 70 40 90 40 {}
T {TZ} 66 34 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=TZ dir=out}
T {@symname} 0 -46 0 0 0.18 0.18 {hcenter=true}
T {@name} 70 -68 0 1 0.25 0.25 {}
T {wtn=@wtn ngtn=@ngtn wtp=@wtp ngtp=@ngtp} -70 74 0 0 0.15 0.15 {}
T {wun=@wun ngun=@ngun wup=@wup ngup=@ngup} -70 85 0 0 0.15 0.15 {}
T {wvn=@wvn ngvn=@ngvn wvp=@wvp ngvp=@ngvp} -70 96 0 0 0.15 0.15 {}
