v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 480 240 480 {lab=VSS}
N 240 480 240 510 {lab=VSS}
N 240 510 220 510 {lab=VSS}
N 220 510 220 560 {lab=VSS}
N 220 240 240 240 {lab=VSS}
N 240 240 240 360 {lab=VSS}
N 220 360 240 360 {lab=VSS}
N 240 360 240 480 {lab=VSS}
N 40 240 180 240 {lab=A}
N 40 360 180 360 {lab=B}
N 40 480 180 480 {lab=EN}
N 220 270 220 300 {lab=i1}
N 220 330 220 300 {lab=i1}
N 220 300 340 300 {lab=i1}
N 220 390 220 420 {lab=i2}
N 220 450 220 420 {lab=i2}
N 220 420 340 420 {lab=i2}
N 340 420 700 420 {lab=i2}
N 220 210 220 170 {lab=F}
N 420 100 440 100 {lab=VDDV}
N 440 100 440 70 {lab=VDDV}
N 440 70 420 70 {lab=VDDV}
N 420 70 420 0 {lab=VDDV}
N 420 130 420 170 {lab=F}
N 220 170 420 170 {lab=F}
N 560 100 580 100 {lab=VDDV}
N 580 100 580 70 {lab=VDDV}
N 580 70 560 70 {lab=VDDV}
N 560 70 560 0 {lab=VDDV}
N 560 130 560 170 {lab=F}
N 420 170 560 170 {lab=F}
N 700 100 720 100 {lab=VDDV}
N 720 100 720 70 {lab=VDDV}
N 720 70 700 70 {lab=VDDV}
N 700 70 700 0 {lab=VDDV}
N 700 130 700 170 {lab=F}
N 560 170 700 170 {lab=F}
N 700 170 900 170 {lab=F}
N 700 360 720 360 {lab=VDDV}
N 720 360 720 330 {lab=VDDV}
N 720 330 700 330 {lab=VDDV}
N 700 330 700 300 {lab=VDDV}
N 700 390 700 420 {lab=i2}
N 0 0 420 0 {lab=VDDV}
N 420 0 560 0 {lab=VDDV}
N 560 0 700 0 {lab=VDDV}
N 700 0 960 0 {lab=VDDV}
N 0 560 220 560 {lab=VSS}
N 220 560 960 560 {lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 560 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MNA l=0.13u w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MNB l=0.13u w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 480 0 0 {name=MNF l=0.13u w=\{wf\} ng=\{ngf\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} 40 240 0 0 {name=p_A lab=A}
C {devices/ipin.sym} 40 360 0 0 {name=p_B lab=B}
C {devices/ipin.sym} 40 480 0 0 {name=p_EN lab=EN}
C {devices/lab_wire.sym} 340 300 0 0 {name=l1 sig_type=std_logic lab=i1}
C {sg13g2_pr/cap_cpara.sym} 340 330 0 0 {name=C1 model=cparasitic C=0.15f spiceprefix=X}
C {devices/lab_pin.sym} 340 360 0 0 {name=lv_C1 sig_type=std_logic lab=VSS}
T {1 um} 350 340 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 340 420 0 0 {name=l2 sig_type=std_logic lab=i2}
C {sg13g2_pr/cap_cpara.sym} 340 450 0 0 {name=C2 model=cparasitic C=0.15f spiceprefix=X}
C {devices/lab_pin.sym} 340 480 0 0 {name=lv_C2 sig_type=std_logic lab=VSS}
T {1 um} 350 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPA l=0.13u w=\{wpa\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l3 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 100 0 0 {name=MPB l=0.13u w=\{wpb\} ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 100 0 0 {name=l4 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=MPS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 100 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/opin.sym} 900 170 0 0 {name=p_F lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 360 0 0 {name=MPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 300 0 1 {name=l6 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 660 360 0 0 {name=l7 sig_type=std_logic lab=EN}
T {shaper_window.sch   window gate: NAND3, low in the window} 0 -100 0 0 0.5 0.5 {}
T {A: start tap (k-1), next to F; B: end tap (k); EN: pp or pn} 0 -60 0 0 0.25 0.25 {}
T {MPS, MPC on EN: off while their own family fires (design review W3)} 0 -35 0 0 0.25 0.25 {}
T {wn: stack, 9.8 um in slot 3} 40 520 0 0 0.2 0.2 {}
T {footer per gate: wf 10 / 11.55 um} 40 540 0 0 0.2 0.2 {}
T {start PMOS 2 um} 360 50 0 0 0.2 0.2 {}
T {end PMOS 8 um: turn-off} 500 30 0 0 0.2 0.2 {}
T {faster than turn-on} 500 50 0 0 0.2 0.2 {}
T {hold-off 0.5 um} 640 50 0 0 0.2 0.2 {}
T {clamp 0.5 um: idle footer held} 760 330 0 0 0.2 0.2 {}
T {high, no charge-sharing glitch} 760 350 0 0 0.2 0.2 {}
T {neighbouring enables touch, never overlap} 400 200 0 0 0.2 0.2 {}
