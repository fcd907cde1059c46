v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 280 100 300 100 {lab=VDDV}
N 300 100 300 70 {lab=VDDV}
N 300 70 280 70 {lab=VDDV}
N 280 70 280 0 {lab=VDDV}
N 280 300 300 300 {lab=VSS}
N 300 300 300 330 {lab=VSS}
N 300 330 280 330 {lab=VSS}
N 280 330 280 400 {lab=VSS}
N 240 100 220 100 {}
N 220 100 220 200 {}
N 240 300 220 300 {}
N 220 300 220 200 {}
N 40 200 220 200 {lab=F}
N 280 130 380 130 {lab=H}
N 380 130 380 170 {lab=H}
N 280 270 380 270 {lab=G}
N 380 270 380 230 {lab=G}
N 380 270 660 270 {lab=G}
N 380 130 500 130 {lab=H}
N 500 130 660 130 {lab=H}
N 0 0 280 0 {lab=VDDV}
N 280 0 760 0 {lab=VDDV}
N 0 400 280 400 {lab=VSS}
N 280 400 760 400 {lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 200 0 0 {name=p3 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 100 0 0 {name=MP l=0.13u w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MN l=0.13u w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 380 200 0 0 {name=R w=\{rw\} l=\{rl\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/opin.sym} 660 270 0 0 {name=p4 lab=G}
C {devices/opin.sym} 660 130 0 0 {name=p5 lab=H}
C {sg13g2_pr/cap_cpara.sym} 500 160 0 0 {name=C2 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 500 190 0 0 {name=lv_C2 sig_type=std_logic lab=VSS}
T {3 um} 510 170 0 0 0.2 0.2 {}
T {shaper_predrv_n.sch   N pre-driver with rppd gate ramp} 0 -100 0 0 0.5 0.5 {}
T {straight after the window gate, one stage fewer than P} 0 -60 0 0 0.25 0.25 {}
T {turn-on MP through the rppd ramp, turn-off MN straight on the driver gate} 0 -35 0 0 0.25 0.25 {}
T {rppd rw x rl: ramp} 400 290 0 0 0.2 0.2 {}
T {turn-on} 340 50 0 0 0.2 0.2 {}
T {turn-off} 340 340 0 0 0.2 0.2 {}
