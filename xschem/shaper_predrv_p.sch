v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 240 160 260 160 {lab=VDDV}
N 260 160 260 130 {lab=VDDV}
N 260 130 240 130 {lab=VDDV}
N 240 130 240 0 {lab=VDDV}
N 240 240 260 240 {lab=VSS}
N 260 240 260 270 {lab=VSS}
N 260 270 240 270 {lab=VSS}
N 240 270 240 400 {lab=VSS}
N 200 160 180 160 {}
N 180 160 180 200 {}
N 200 240 180 240 {}
N 180 240 180 200 {}
N 240 190 240 200 {}
N 240 210 240 200 {}
N 40 200 180 200 {lab=F}
N 580 100 600 100 {lab=VDDV}
N 600 100 600 70 {lab=VDDV}
N 600 70 580 70 {lab=VDDV}
N 580 70 580 0 {lab=VDDV}
N 580 300 600 300 {lab=VSS}
N 600 300 600 330 {lab=VSS}
N 600 330 580 330 {lab=VSS}
N 580 330 580 400 {lab=VSS}
N 540 100 520 100 {}
N 520 100 520 200 {}
N 540 300 520 300 {}
N 520 300 520 200 {}
N 240 200 340 200 {lab=e}
N 340 200 520 200 {lab=e}
N 580 130 680 130 {lab=G}
N 680 130 680 170 {lab=G}
N 580 270 680 270 {lab=H}
N 680 270 680 230 {lab=H}
N 680 130 900 130 {lab=G}
N 680 270 780 270 {lab=H}
N 780 270 900 270 {lab=H}
N 0 0 240 0 {lab=VDDV}
N 240 0 580 0 {lab=VDDV}
N 580 0 1000 0 {lab=VDDV}
N 0 400 240 400 {lab=VSS}
N 240 400 580 400 {lab=VSS}
N 580 400 1000 400 {lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 200 0 0 {name=p3 lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=MPI l=0.13u w=\{wpi\} ng=\{ngpi\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 240 0 0 {name=MNI l=0.13u w=\{wni\} ng=\{ngni\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=MP l=0.13u w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=MN l=0.13u w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 340 200 0 0 {name=l1 sig_type=std_logic lab=e}
C {sg13g2_pr/cap_cpara.sym} 340 230 0 0 {name=C1 model=cparasitic C=0.6f spiceprefix=X}
C {devices/lab_pin.sym} 340 260 0 0 {name=lv_C1 sig_type=std_logic lab=VSS}
T {4 um} 350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 200 2 1 {name=R w=\{rw\} l=\{rl\} model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/opin.sym} 900 130 0 0 {name=p4 lab=G}
C {devices/opin.sym} 900 270 0 0 {name=p5 lab=H}
C {sg13g2_pr/cap_cpara.sym} 780 300 0 0 {name=C2 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 780 330 0 0 {name=lv_C2 sig_type=std_logic lab=VSS}
T {3 um} 790 310 0 0 0.2 0.2 {}
T {shaper_predrv_p.sch   P pre-driver with rppd gate ramp} 0 -100 0 0 0.5 0.5 {}
T {skewed inverter, large PMOS: speeds the P path's extra stage} 0 -60 0 0 0.25 0.25 {}
T {turn-on MN through the rppd ramp, turn-off MP straight on the driver gate} 0 -35 0 0 0.25 0.25 {}
T {rppd rw x rl: 150-850 ohm ramp} 700 290 0 0 0.2 0.2 {}
T {turn-off} 640 50 0 0 0.2 0.2 {}
T {turn-on} 640 340 0 0 0.2 0.2 {}
