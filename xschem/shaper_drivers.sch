v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 280 110 300 110 {lab=VDDV}
N 300 110 300 80 {lab=VDDV}
N 300 80 280 80 {lab=VDDV}
N 280 80 280 0 {lab=VDDV}
N 280 190 300 190 {lab=VSS}
N 300 190 300 220 {lab=VSS}
N 300 220 280 220 {lab=VSS}
N 280 220 280 300 {lab=VSS}
N 40 110 240 110 {lab=GP}
N 40 190 240 190 {lab=GN}
N 280 140 280 150 {lab=X}
N 280 160 280 150 {lab=X}
N 280 150 480 150 {lab=X}
N 0 0 280 0 {lab=VDDV}
N 280 0 560 0 {lab=VDDV}
N 0 300 280 300 {lab=VSS}
N 280 300 560 300 {lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 300 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 110 0 0 {name=MP l=0.13u w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 190 0 0 {name=MN l=0.13u w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/ipin.sym} 40 110 0 0 {name=p3 lab=GP}
C {devices/ipin.sym} 40 190 0 0 {name=p4 lab=GN}
C {devices/iopin.sym} 480 150 0 0 {name=p5 lab=X}
T {shaper_drivers.sch   PMOS and NMOS driver pair on X} 0 -100 0 0 0.5 0.5 {}
T {each gate from its own pre-driver; never both on} 0 -60 0 0 0.25 0.25 {}
