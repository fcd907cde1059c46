v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shunt: RATE decoder (thermometer) and three rppd + NMOS legs, ANT to VSS; 00 open, 01 leg1, 10 legs 1-2, 11 legs 1-3} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -160 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 -140 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -120 0 0 {name=p3 lab=RATE0}
C {devices/ipin.sym} 0 -100 0 0 {name=p4 lab=RATE1}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=ANT}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 300 100 0 0 {name=xen1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 240 80 0 0 {name=l0_A lab=RATE0}
C {devices/lab_pin.sym} 240 120 0 0 {name=l0_B lab=RATE1}
C {devices/lab_pin.sym} 360 100 0 0 {name=l0_X lab=en1}
T {leg 1 on for 01, 10, 11 (100 MHz and up)} 380 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1000 100 0 0 {name=xen2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 960 100 0 0 {name=l1_A lab=RATE1}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l1_X lab=en2}
T {leg 2 on for 10, 11; one cell input on the RATE1 pin} 1080 145 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1700 100 0 0 {name=xen3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1640 80 0 0 {name=l2_A lab=RATE0}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l2_B lab=RATE1}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l2_X lab=en3}
T {leg 3 on for 11 only} 1780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R1 w=6u l=1.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l3_P lab=ANT}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l3_M lab=m1}
T {leg 1, 75 ohm: with MS1 97 ohm, ANT pp 0.707 of open (sized by simulated pp, R || C_ANT at 5.4 GHz); rppd: flat over temperature, rsil moves +-18%} 2480 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MS1 l=0.13u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l4_D lab=m1}
C {devices/lab_pin.sym} 280 320 0 0 {name=l4_G lab=en1}
C {devices/lab_pin.sym} 320 350 0 0 {name=l4_S lab=VSS}
C {devices/lab_pin.sym} 320 320 0 0 {name=l4_B lab=VSS}
T {22 ohm at tt (23% of the leg, <= 30%); resistor on the ANT side} 380 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 320 0 0 {name=R2 w=8u l=1.38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l5_P lab=ANT}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l5_M lab=m2}
T {leg 2, 54 ohm: with MS2 69 ohm; legs 1-2 give 0.500 of open} 1080 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=MS2 l=0.13u w=45u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l6_D lab=m2}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l6_G lab=en2}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l6_B lab=VSS}
T {15 ohm at tt (22% of the leg)} 1780 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 320 0 0 {name=R3 w=12u l=1.39u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l7_P lab=ANT}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l7_M lab=m3}
T {leg 3, 36 ohm: with MS3 48 ohm; legs 1-3 give 0.354 of open} 2480 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MS3 l=0.13u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 0 {name=l8_D lab=m3}
C {devices/lab_pin.sym} 280 540 0 0 {name=l8_G lab=en3}
C {devices/lab_pin.sym} 320 570 0 0 {name=l8_S lab=VSS}
C {devices/lab_pin.sym} 320 540 0 0 {name=l8_B lab=VSS}
T {12 ohm at tt (25% of the leg); the three switches put 91 fF on ANT at 0 V (<= 100 fF)} 380 585 0 0 0.2 0.2 {}
