v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 90 160 90 {lab=IN}
N 440 110 460 110 {lab=VDDV}
N 460 110 460 80 {lab=VDDV}
N 460 80 440 80 {lab=VDDV}
N 440 80 440 0 {lab=VDDV}
N 440 190 460 190 {lab=VSS}
N 460 190 460 220 {lab=VSS}
N 460 220 440 220 {lab=VSS}
N 440 220 440 300 {lab=VSS}
N 400 110 380 110 {}
N 380 110 380 150 {}
N 400 190 380 190 {}
N 380 190 380 150 {}
N 440 140 440 150 {}
N 440 160 440 150 {}
N 160 150 260 150 {lab=r}
N 260 150 380 150 {lab=r}
N 440 150 640 150 {lab=OUT}
N 0 0 440 0 {lab=VDDV}
N 440 0 700 0 {lab=VDDV}
N 0 300 440 300 {lab=VSS}
N 440 300 700 300 {lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 90 0 0 {name=p3 lab=IN}
C {sg13g2_pr/rppd.sym} 160 120 0 0 {name=R w=0.5u l=\{rl\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 110 0 0 {name=MP l=0.13u w=\{wp\} ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 190 0 0 {name=MN l=0.13u w=\{wn\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 260 180 0 0 {name=C1 model=cparasitic C=0.6f spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 0 {name=lv_C1 sig_type=std_logic lab=VSS}
T {4 um} 270 190 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 260 150 0 0 {name=l1 sig_type=std_logic lab=r}
C {devices/opin.sym} 640 150 0 0 {name=p4 lab=OUT}
T {shaper_stage.sch   delay stage: rppd into an inverter} 0 -100 0 0 0.5 0.5 {}
T {rppd 0.5 um wide, rl long:} 200 50 0 0 0.2 0.2 {}
T {1.1 kohm at rl 1.8 um} 200 70 0 0 0.2 0.2 {}
T {poly R sets the step} 200 90 0 0 0.2 0.2 {}
T {wp 8.5 um: rise step as fall} 520 70 0 0 0.2 0.2 {}
T {wn 4 um: fall step} 520 210 0 0 0.2 0.2 {}
