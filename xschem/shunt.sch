v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt.sch   RATEQ decoder and three switched rppd legs} 0 -330 0 0 0.4 0.4 {}
T {Thermometer: 00 open (50 MHz), 01 leg 1, 10 legs 1-2, 11 legs 1-3. Switches on the VSS side of their legs.} 0 -290 0 0 0.25 0.25 {}
T {Legs sized from simulated pp ratios on the macro's ratio bench with the retuned shaper, not from R alone.} 0 -260 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p1 lab=RATEQ0}
C {devices/ipin.sym} 0 -180 0 0 {name=p2 lab=RATEQ1}
C {devices/iopin.sym} 0 -160 0 0 {name=p3 lab=VDDV}
C {devices/iopin.sym} 0 -140 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=ANT}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 200 100 0 0 {name=xen1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 140 80 120 80 {lab=RATEQ0}
C {devices/lab_pin.sym} 120 80 0 0 {name=l1 sig_type=std_logic lab=RATEQ0}
N 140 120 120 120 {lab=RATEQ1}
C {devices/lab_pin.sym} 120 120 0 0 {name=l2 sig_type=std_logic lab=RATEQ1}
N 260 100 280 100 {lab=en1}
C {devices/lab_pin.sym} 280 100 0 1 {name=l3 sig_type=std_logic lab=en1}
T {leg 1 on for 01, 10, 11} 140 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 200 300 0 0 {name=xen2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 300 140 300 {lab=RATEQ1}
C {devices/lab_pin.sym} 140 300 0 0 {name=l4 sig_type=std_logic lab=RATEQ1}
N 240 300 260 300 {lab=en2}
C {devices/lab_pin.sym} 260 300 0 1 {name=l5 sig_type=std_logic lab=en2}
T {leg 2 on for 10, 11} 140 330 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 500 0 0 {name=xen3 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 140 480 120 480 {lab=RATEQ0}
C {devices/lab_pin.sym} 120 480 0 0 {name=l6 sig_type=std_logic lab=RATEQ0}
N 140 520 120 520 {lab=RATEQ1}
C {devices/lab_pin.sym} 120 520 0 0 {name=l7 sig_type=std_logic lab=RATEQ1}
N 260 500 280 500 {lab=en3}
C {devices/lab_pin.sym} 280 500 0 1 {name=l8 sig_type=std_logic lab=en3}
T {leg 3 on for 11; gate at 90% 0.91 ns after RATEQ, ss_hot} 140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=R1 w=6.9u l=1.14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 210 0 0 {name=MS1 l=0.13u w=34u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 700 0 700 70 {lab=ANT}
N 700 130 700 180 {lab=d1}
C {devices/lab_pin.sym} 700 180 0 1 {name=l9 sig_type=std_logic lab=d1}
N 700 240 700 320 {lab=VSS}
N 660 210 630 210 {lab=g1}
C {devices/lab_pin.sym} 630 210 0 0 {name=l10 sig_type=std_logic lab=g1}
N 700 210 730 210 {lab=VSS}
C {devices/lab_pin.sym} 730 210 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {53 ohm; leg 72 ohm: ratio_100 0.702 at tt} 730 60 0 0 0.2 0.2 {}
T {34 um: 18.7 ohm tt, 26 ohm ss_hot (31% of leg), 22 fF off} 760 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 100 0 0 {name=R2 w=8.4u l=1.13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 210 0 0 {name=MS2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 0 1200 70 {lab=ANT}
N 1200 130 1200 180 {lab=d2}
C {devices/lab_pin.sym} 1200 180 0 1 {name=l12 sig_type=std_logic lab=d2}
N 1200 240 1200 320 {lab=VSS}
N 1160 210 1130 210 {lab=g2}
C {devices/lab_pin.sym} 1130 210 0 0 {name=l13 sig_type=std_logic lab=g2}
N 1200 210 1230 210 {lab=VSS}
C {devices/lab_pin.sym} 1230 210 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {42 ohm; legs 1-2: ratio_200 centred for the drawn shaper} 1230 60 0 0 0.2 0.2 {}
T {48 um: 13.3 ohm tt, 18.5 ohm ss_hot (29%), 31 fF off} 1260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=R3 w=12.0u l=1.23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 210 0 0 {name=MS3 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 0 1700 70 {lab=ANT}
N 1700 130 1700 180 {lab=d3}
C {devices/lab_pin.sym} 1700 180 0 1 {name=l15 sig_type=std_logic lab=d3}
N 1700 240 1700 320 {lab=VSS}
N 1660 210 1630 210 {lab=g3}
C {devices/lab_pin.sym} 1630 210 0 0 {name=l16 sig_type=std_logic lab=g3}
N 1700 210 1730 210 {lab=VSS}
C {devices/lab_pin.sym} 1730 210 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {31 ohm; legs 1-3: ratio_400 centred for the drawn shaper} 1730 60 0 0 0.2 0.2 {}
T {64 um: 9.9 ohm tt, 13.8 ohm ss_hot (30%), 41 fF off} 1760 230 0 0 0.2 0.2 {}
N 700 0 1200 0 {lab=ANT}
N 1200 0 1700 0 {lab=ANT}
N 1700 0 1900 0 {lab=ANT}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l18 sig_type=std_logic lab=ANT}
N 700 320 1200 320 {lab=VSS}
N 1200 320 1700 320 {lab=VSS}
N 1700 320 1900 320 {lab=VSS}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {switches 94 fF on ANT (budget 100 fF); rppd legs: flat in temperature, +-8.5% over process} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 380 0 0 {name=RG1 w=0.5u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 550 350 0 0 {name=lg1a sig_type=std_logic lab=en1}
C {devices/lab_pin.sym} 550 410 0 0 {name=lg1b sig_type=std_logic lab=g1}
T {4 kohm: gate edge about 0.3 ns, ANT kick 41 -> few mV} 580 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 380 0 0 {name=RG2 w=0.5u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1050 350 0 0 {name=lg2a sig_type=std_logic lab=en2}
C {devices/lab_pin.sym} 1050 410 0 0 {name=lg2b sig_type=std_logic lab=g2}
T {4 kohm: gate edge about 0.3 ns, ANT kick 41 -> few mV} 1080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 380 0 0 {name=RG3 w=0.5u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1550 350 0 0 {name=lg3a sig_type=std_logic lab=en3}
C {devices/lab_pin.sym} 1550 410 0 0 {name=lg3b sig_type=std_logic lab=g3}
T {4 kohm: gate edge about 0.3 ns, ANT kick 41 -> few mV} 1580 420 0 0 0.2 0.2 {}
