v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn ngn=@ngn wpa=@wpa wpb=@wpb wf=@wf ngf=@ngf"
template="name=x1 wn=7u ngn=2 wpa=2u wpb=8u wf=10u ngf=3"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 7 -40 -60 -40 -40 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDDV dir=inout}
L 7 -40 40 -40 60 {}
B 5 -42.5 57.5 -37.5 62.5 {name=VSS dir=inout}
L 7 -80 -20 -60 -20 {}
T {A} -56 -26 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
L 7 -80 0 -60 0 {}
T {B} -56 -6 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
L 7 -80 20 -60 20 {}
T {EN} -56 14 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
L 7 60 0 80 0 {}
T {F} 56 -6 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=F dir=out}
T {@symname} 0 -36 0 0 0.18 0.18 {hcenter=true}
T {@name} 60 -58 0 1 0.25 0.25 {}
T {wn=@wn ngn=@ngn wpa=@wpa wpb=@wpb} -60 64 0 0 0.15 0.15 {}
T {wf=@wf ngf=@ngf} -60 75 0 0 0.15 0.15 {}
