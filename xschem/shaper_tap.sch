v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 110 240 110 {lab=VDDV}
N 240 110 240 80 {lab=VDDV}
N 240 80 220 80 {lab=VDDV}
N 220 80 220 0 {lab=VDDV}
N 220 190 240 190 {lab=VSS}
N 240 190 240 220 {lab=VSS}
N 240 220 220 220 {lab=VSS}
N 220 220 220 300 {lab=VSS}
N 180 110 160 110 {}
N 160 110 160 150 {}
N 180 190 160 190 {}
N 160 190 160 150 {}
N 220 140 220 150 {}
N 220 160 220 150 {}
N 40 150 160 150 {lab=C}
N 220 150 300 150 {lab=TP}
N 300 150 300 210 {lab=TP}
N 300 210 340 210 {lab=TP}
N 520 110 540 110 {lab=VDDV}
N 540 110 540 80 {lab=VDDV}
N 540 80 520 80 {lab=VDDV}
N 520 80 520 0 {lab=VDDV}
N 520 190 540 190 {lab=VSS}
N 540 190 540 220 {lab=VSS}
N 540 220 520 220 {lab=VSS}
N 520 220 520 300 {lab=VSS}
N 480 110 460 110 {}
N 460 110 460 150 {}
N 480 190 460 190 {}
N 460 190 460 150 {}
N 520 140 520 150 {}
N 520 160 520 150 {}
N 300 150 460 150 {lab=TP}
N 520 150 600 150 {lab=TN}
N 600 150 600 210 {lab=TN}
N 600 210 640 210 {lab=TN}
N 820 110 840 110 {lab=VDDV}
N 840 110 840 80 {lab=VDDV}
N 840 80 820 80 {lab=VDDV}
N 820 80 820 0 {lab=VDDV}
N 820 190 840 190 {lab=VSS}
N 840 190 840 220 {lab=VSS}
N 840 220 820 220 {lab=VSS}
N 820 220 820 300 {lab=VSS}
N 780 110 760 110 {}
N 760 110 760 150 {}
N 780 190 760 190 {}
N 760 190 760 150 {}
N 820 140 820 150 {}
N 820 160 820 150 {}
N 600 150 760 150 {lab=TN}
N 820 150 900 150 {lab=TZ}
N 900 150 900 210 {lab=TZ}
N 900 210 940 210 {lab=TZ}
N 0 0 220 0 {lab=VDDV}
N 220 0 520 0 {lab=VDDV}
N 520 0 820 0 {lab=VDDV}
N 820 0 1000 0 {lab=VDDV}
N 0 300 220 300 {lab=VSS}
N 220 300 520 300 {lab=VSS}
N 520 300 820 300 {lab=VSS}
N 820 300 1000 300 {lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 150 0 0 {name=p3 lab=C}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 110 0 0 {name=MPT l=0.13u w=\{wtp\} ng=\{ngtp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 190 0 0 {name=MNT l=0.13u w=\{wtn\} ng=\{ngtn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/opin.sym} 340 210 0 0 {name=p4 lab=TP}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 110 0 0 {name=MPU l=0.13u w=\{wup\} ng=\{ngup\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 190 0 0 {name=MNU l=0.13u w=\{wun\} ng=\{ngun\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/opin.sym} 640 210 0 0 {name=p5 lab=TN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 110 0 0 {name=MPV l=0.13u w=\{wvp\} ng=\{ngvp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 190 0 0 {name=MNV l=0.13u w=\{wvn\} ng=\{ngvn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/opin.sym} 940 210 0 0 {name=p6 lab=TZ}
T {shaper_tap.sch   tap: three inverters, three families} 0 -100 0 0 0.5 0.5 {}
T {T: light load on the chain} 160 260 0 0 0.2 0.2 {}
T {U: two NAND inputs a tap} 460 260 0 0 0.2 0.2 {}
T {V: one NAND input a tap} 760 260 0 0 0.2 0.2 {}
T {TP = NOT C, TN = NOT TP, TZ = NOT TN} 0 -60 0 0 0.25 0.25 {}
