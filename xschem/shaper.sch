v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shaper: POL latch, RC-delay NAND/NOR windows, POL steering, slew-limited pre-drivers, four P and four N drivers on X, X divider, Cc to ANT, WIN} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -60 0 0 {name=p3 lab=PCLK}
C {devices/ipin.sym} 0 -40 0 0 {name=p4 lab=DATA}
C {devices/ipin.sym} 0 -20 0 0 {name=p5 lab=PRE}
C {devices/iopin.sym} 0 0 0 0 {name=p6 lab=ANT}
C {devices/opin.sym} 0 20 0 0 {name=p7 lab=WIN}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 100 0 0 {name=xpclkb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 100 0 0 {name=l0_A lab=PCLK}
C {devices/lab_pin.sym} 340 100 0 0 {name=l0_Y lab=pclkb}
T {PCLK inverted: latch gate and fire gate} 400 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 100 0 0 {name=xpreb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 860 100 0 0 {name=l1_A lab=PRE}
C {devices/lab_pin.sym} 940 100 0 0 {name=l1_Y lab=preb}
T {reset for the POL latch} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlhrq_1.sym} 1500 100 0 0 {name=xlat VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1410 100 0 0 {name=l2_D lab=DATA}
C {devices/lab_pin.sym} 1410 80 0 0 {name=l2_GATE lab=pclkb}
C {devices/lab_pin.sym} 1410 120 0 0 {name=l2_RESET_B lab=preb}
C {devices/lab_pin.sym} 1590 80 0 0 {name=l2_Q lab=pol}
T {POL latch: open while PCLK low, closes on the PCLK rise (R2); reset to 0 by PRE} 1600 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 100 0 0 {name=xpolb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l3_A lab=pol}
C {devices/lab_pin.sym} 2140 100 0 0 {name=l3_Y lab=polb}
T {POL complement for the steering gates} 2200 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2700 100 0 0 {name=xfire VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2640 80 0 0 {name=l4_A lab=PCLK}
C {devices/lab_pin.sym} 2640 120 0 0 {name=l4_B lab=preb}
C {devices/lab_pin.sym} 2760 100 0 0 {name=l4_Y lab=fb}
T {fire: low while PCLK high and PRE low} 2800 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 100 0 0 {name=xf0 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 3260 100 0 0 {name=l5_A lab=fb}
C {devices/lab_pin.sym} 3340 100 0 0 {name=l5_Y lab=n0}
T {tap 0, driven like every later tap} 3400 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RD1 w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 270 0 0 {name=l6_P lab=n0}
C {devices/lab_pin.sym} 300 330 0 0 {name=l6_M lab=r1}
T {rppd delay R ~8.9 kohm into the next inverter gate: RC is most of the ~87 ps tap step, so the step spreads less over corners than a gate delay (R4)} 400 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 300 0 0 {name=xid1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 860 300 0 0 {name=l7_A lab=r1}
C {devices/lab_pin.sym} 940 300 0 0 {name=l7_Y lab=n1}
T {restores the edge; tap 1} 1000 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RD2 w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 270 0 0 {name=l8_P lab=n1}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l8_M lab=r2}
T {as xrd1} 1600 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 300 0 0 {name=xid2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l9_A lab=r2}
C {devices/lab_pin.sym} 2140 300 0 0 {name=l9_Y lab=n2}
T {restores the edge; tap 2} 2200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 300 0 0 {name=RD3 w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l10_P lab=n2}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l10_M lab=r3}
T {as xrd1} 2800 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 300 0 0 {name=xid3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 3260 300 0 0 {name=l11_A lab=r3}
C {devices/lab_pin.sym} 3340 300 0 0 {name=l11_Y lab=n3}
T {restores the edge; tap 3} 3400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=RD4 w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 470 0 0 {name=l12_P lab=n3}
C {devices/lab_pin.sym} 300 530 0 0 {name=l12_M lab=r4}
T {as xrd1} 400 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 500 0 0 {name=xid4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 860 500 0 0 {name=l13_A lab=r4}
C {devices/lab_pin.sym} 940 500 0 0 {name=l13_Y lab=n4}
T {restores the edge; tap 4} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=RD5 w=0.5u l=17u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l14_P lab=n4}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l14_M lab=r5}
T {dummy: loads tap 4 as the others} 1600 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 500 0 0 {name=xid5 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l15_A lab=r5}
T {dummy: loads r5 as the chain inverters load r1..r4 (output open)} 2200 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2700 500 0 0 {name=xts0 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2660 500 0 0 {name=l16_A lab=n0}
C {devices/lab_pin.sym} 2740 500 0 0 {name=l16_X lab=s0}
T {tap 0 buffer: sharp edges for the window gates} 2800 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 3300 500 0 0 {name=xts1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 3260 500 0 0 {name=l17_A lab=n1}
C {devices/lab_pin.sym} 3340 500 0 0 {name=l17_X lab=s1}
T {as xts0} 3400 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 700 0 0 {name=xtt1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 700 0 0 {name=l18_A lab=s1}
C {devices/lab_pin.sym} 340 700 0 0 {name=l18_X lab=t1}
T {late copy of tap 1: ends window 1} 400 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 700 0 0 {name=xts2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 860 700 0 0 {name=l19_A lab=n2}
C {devices/lab_pin.sym} 940 700 0 0 {name=l19_X lab=s2}
T {as xts0} 1000 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 700 0 0 {name=xtt2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1460 700 0 0 {name=l20_A lab=s2}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l20_X lab=t2}
T {as xtt1} 1600 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2100 700 0 0 {name=xts3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 700 0 0 {name=l21_A lab=n3}
C {devices/lab_pin.sym} 2140 700 0 0 {name=l21_X lab=s3}
T {as xts0} 2200 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2700 700 0 0 {name=xtt3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2660 700 0 0 {name=l22_A lab=s3}
C {devices/lab_pin.sym} 2740 700 0 0 {name=l22_X lab=t3}
T {as xtt1} 2800 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 3300 700 0 0 {name=xts4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 3260 700 0 0 {name=l23_A lab=n4}
C {devices/lab_pin.sym} 3340 700 0 0 {name=l23_X lab=s4}
T {as xts0} 3400 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 900 0 0 {name=xtt4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 900 0 0 {name=l24_A lab=s4}
C {devices/lab_pin.sym} 340 900 0 0 {name=l24_X lab=t4}
T {as xtt1} 400 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 900 900 0 0 {name=xtd4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 840 880 0 0 {name=l25_A lab=s4}
C {devices/lab_pin.sym} 840 920 0 0 {name=l25_B lab=VSS}
T {dummy window gate: loads s4 as s1..s3 are loaded (output open)} 1000 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1500 900 0 0 {name=xw1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 880 0 0 {name=l26_A lab=s0}
C {devices/lab_pin.sym} 1440 920 0 0 {name=l26_B lab=t1}
C {devices/lab_pin.sym} 1560 900 0 0 {name=l26_Y lab=wb1}
T {window 1 = tap0 AND NOT late tap1 (taps alternate in sign)} 1600 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 900 0 0 {name=xwi1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l27_A lab=wb1}
C {devices/lab_pin.sym} 2140 900 0 0 {name=l27_Y lab=w1}
T {other polarity, one inverter later (uniform shift of the POL=0 pulse)} 2200 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2700 900 0 0 {name=xw2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2640 880 0 0 {name=l28_A lab=s1}
C {devices/lab_pin.sym} 2640 920 0 0 {name=l28_B lab=t2}
C {devices/lab_pin.sym} 2760 900 0 0 {name=l28_Y lab=w2}
T {window 2 = tap1 AND NOT late tap2 (taps alternate in sign)} 2800 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 900 0 0 {name=xwi2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 3260 900 0 0 {name=l29_A lab=w2}
C {devices/lab_pin.sym} 3340 900 0 0 {name=l29_Y lab=wb2}
T {other polarity, one inverter later (uniform shift of the POL=0 pulse)} 3400 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 1100 0 0 {name=xw3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 240 1080 0 0 {name=l30_A lab=s2}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l30_B lab=t3}
C {devices/lab_pin.sym} 360 1100 0 0 {name=l30_Y lab=wb3}
T {window 3 = tap2 AND NOT late tap3 (taps alternate in sign)} 400 1150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 1100 0 0 {name=xwi3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l31_A lab=wb3}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l31_Y lab=w3}
T {other polarity, one inverter later (uniform shift of the POL=0 pulse)} 1000 1150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1500 1100 0 0 {name=xw4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 1080 0 0 {name=l32_A lab=s3}
C {devices/lab_pin.sym} 1440 1120 0 0 {name=l32_B lab=t4}
C {devices/lab_pin.sym} 1560 1100 0 0 {name=l32_Y lab=w4}
T {window 4 = tap3 AND NOT late tap4 (taps alternate in sign)} 1600 1150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 1100 0 0 {name=xwi4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 1100 0 0 {name=l33_A lab=w4}
C {devices/lab_pin.sym} 2140 1100 0 0 {name=l33_Y lab=wb4}
T {other polarity, one inverter later (uniform shift of the POL=0 pulse)} 2200 1150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2700 1100 0 0 {name=xsp1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2640 1080 0 0 {name=l34_A lab=wb1}
C {devices/lab_pin.sym} 2640 1120 0 0 {name=l34_B lab=polb}
C {devices/lab_pin.sym} 2760 1100 0 0 {name=l34_Y lab=ep1}
T {P1 enable, high in window} 2800 1150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 3300 1100 0 0 {name=xsn1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 3240 1080 0 0 {name=l35_A lab=w1}
C {devices/lab_pin.sym} 3240 1120 0 0 {name=l35_B lab=polb}
C {devices/lab_pin.sym} 3360 1100 0 0 {name=l35_Y lab=en1}
T {N1 enable, low in window} 3400 1150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 300 1300 0 0 {name=xsp2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l36_A lab=wb2}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l36_B lab=pol}
C {devices/lab_pin.sym} 360 1300 0 0 {name=l36_Y lab=ep2}
T {P2 enable, high in window} 400 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 900 1300 0 0 {name=xsn2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 840 1280 0 0 {name=l37_A lab=w2}
C {devices/lab_pin.sym} 840 1320 0 0 {name=l37_B lab=pol}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l37_Y lab=en2}
T {N2 enable, low in window} 1000 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1500 1300 0 0 {name=xsp3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1440 1280 0 0 {name=l38_A lab=wb3}
C {devices/lab_pin.sym} 1440 1320 0 0 {name=l38_B lab=polb}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l38_Y lab=ep3}
T {P3 enable, high in window} 1600 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2100 1300 0 0 {name=xsn3 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2040 1280 0 0 {name=l39_A lab=w3}
C {devices/lab_pin.sym} 2040 1320 0 0 {name=l39_B lab=polb}
C {devices/lab_pin.sym} 2160 1300 0 0 {name=l39_Y lab=en3}
T {N3 enable, low in window} 2200 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2700 1300 0 0 {name=xsp4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2640 1280 0 0 {name=l40_A lab=wb4}
C {devices/lab_pin.sym} 2640 1320 0 0 {name=l40_B lab=pol}
C {devices/lab_pin.sym} 2760 1300 0 0 {name=l40_Y lab=ep4}
T {P4 enable, high in window} 2800 1350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 3300 1300 0 0 {name=xsn4 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 3240 1280 0 0 {name=l41_A lab=w4}
C {devices/lab_pin.sym} 3240 1320 0 0 {name=l41_B lab=pol}
C {devices/lab_pin.sym} 3360 1300 0 0 {name=l41_Y lab=en4}
T {N4 enable, low in window} 3400 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l42_D lab=hp1}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l42_G lab=ep1}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l42_S lab=VDDV}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l42_B lab=VDDV}
T {P pre-driver: strong; the rppd after it sets the gate ramp} 400 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNP1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l43_D lab=hp1}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l43_G lab=ep1}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l43_S lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l43_B lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 1500 0 0 {name=RGP1 w=1u l=6.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 1470 0 0 {name=l44_P lab=hp1}
C {devices/lab_pin.sym} 1500 1530 0 0 {name=l44_M lab=gp1}
T {P1 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 1600 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MPN1 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l45_D lab=hn1}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l45_G lab=en1}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l45_S lab=VDDV}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l45_B lab=VDDV}
T {N pre-driver: strong, as the P one} 2200 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1500 0 0 {name=MNN1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1470 0 0 {name=l46_D lab=hn1}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l46_G lab=en1}
C {devices/lab_pin.sym} 2720 1530 0 0 {name=l46_S lab=VSS}
C {devices/lab_pin.sym} 2720 1500 0 0 {name=l46_B lab=VSS}
C {sg13g2_pr/rppd.sym} 3300 1500 0 0 {name=RGN1 w=1u l=15.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 1470 0 0 {name=l47_P lab=hn1}
C {devices/lab_pin.sym} 3300 1530 0 0 {name=l47_M lab=gn1}
T {N1 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 3400 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1700 0 0 {name=MP1 l=0.13u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l48_D lab=X}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l48_G lab=gp1}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l48_S lab=VDDV}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l48_B lab=VDDV}
T {slot 1 P: ~1.1 mA peak at tt} 400 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1670 0 0 {name=l49_D lab=X}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l49_G lab=gn1}
C {devices/lab_pin.sym} 920 1730 0 0 {name=l49_S lab=VSS}
C {devices/lab_pin.sym} 920 1700 0 0 {name=l49_B lab=VSS}
T {slot 1 N: ~1.1 mA peak at tt} 1000 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1700 0 0 {name=MPP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=l50_D lab=hp2}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l50_G lab=ep2}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=l50_S lab=VDDV}
C {devices/lab_pin.sym} 1520 1700 0 0 {name=l50_B lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1700 0 0 {name=MNP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1670 0 0 {name=l51_D lab=hp2}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l51_G lab=ep2}
C {devices/lab_pin.sym} 2120 1730 0 0 {name=l51_S lab=VSS}
C {devices/lab_pin.sym} 2120 1700 0 0 {name=l51_B lab=VSS}
C {sg13g2_pr/rppd.sym} 2700 1700 0 0 {name=RGP2 w=1u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2700 1670 0 0 {name=l52_P lab=hp2}
C {devices/lab_pin.sym} 2700 1730 0 0 {name=l52_M lab=gp2}
T {P2 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 2800 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1700 0 0 {name=MPN2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1730 0 0 {name=l53_D lab=hn2}
C {devices/lab_pin.sym} 3280 1700 0 0 {name=l53_G lab=en2}
C {devices/lab_pin.sym} 3320 1670 0 0 {name=l53_S lab=VDDV}
C {devices/lab_pin.sym} 3320 1700 0 0 {name=l53_B lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MNN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 0 {name=l54_D lab=hn2}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l54_G lab=en2}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l54_S lab=VSS}
C {devices/lab_pin.sym} 320 1900 0 0 {name=l54_B lab=VSS}
C {sg13g2_pr/rppd.sym} 900 1900 0 0 {name=RGN2 w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1870 0 0 {name=l55_P lab=hn2}
C {devices/lab_pin.sym} 900 1930 0 0 {name=l55_M lab=gn2}
T {N2 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 1000 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1900 0 0 {name=MP2 l=0.13u w=15u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l56_D lab=X}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l56_G lab=gp2}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l56_S lab=VDDV}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l56_B lab=VDDV}
T {slot 2 P: ~1.7-2.1 mA at tt (target 2.5)} 1600 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MN2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 1870 0 0 {name=l57_D lab=X}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l57_G lab=gn2}
C {devices/lab_pin.sym} 2120 1930 0 0 {name=l57_S lab=VSS}
C {devices/lab_pin.sym} 2120 1900 0 0 {name=l57_B lab=VSS}
T {slot 2 N: ~1.7-2.1 mA at tt (target 2.5)} 2200 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1900 0 0 {name=MPP3 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 1930 0 0 {name=l58_D lab=hp3}
C {devices/lab_pin.sym} 2680 1900 0 0 {name=l58_G lab=ep3}
C {devices/lab_pin.sym} 2720 1870 0 0 {name=l58_S lab=VDDV}
C {devices/lab_pin.sym} 2720 1900 0 0 {name=l58_B lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1900 0 0 {name=MNP3 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 1870 0 0 {name=l59_D lab=hp3}
C {devices/lab_pin.sym} 3280 1900 0 0 {name=l59_G lab=ep3}
C {devices/lab_pin.sym} 3320 1930 0 0 {name=l59_S lab=VSS}
C {devices/lab_pin.sym} 3320 1900 0 0 {name=l59_B lab=VSS}
C {sg13g2_pr/rppd.sym} 300 2100 0 0 {name=RGP3 w=1u l=1.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 2070 0 0 {name=l60_P lab=hp3}
C {devices/lab_pin.sym} 300 2130 0 0 {name=l60_M lab=gp3}
T {P3 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 400 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MPN3 l=0.13u w=5.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2130 0 0 {name=l61_D lab=hn3}
C {devices/lab_pin.sym} 880 2100 0 0 {name=l61_G lab=en3}
C {devices/lab_pin.sym} 920 2070 0 0 {name=l61_S lab=VDDV}
C {devices/lab_pin.sym} 920 2100 0 0 {name=l61_B lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MNN3 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=l62_D lab=hn3}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l62_G lab=en3}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=l62_S lab=VSS}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=l62_B lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=RGN3 w=1u l=4.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 2070 0 0 {name=l63_P lab=hn3}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l63_M lab=gn3}
T {N3 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 2200 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2100 0 0 {name=MP3 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 2130 0 0 {name=l64_D lab=X}
C {devices/lab_pin.sym} 2680 2100 0 0 {name=l64_G lab=gp3}
C {devices/lab_pin.sym} 2720 2070 0 0 {name=l64_S lab=VDDV}
C {devices/lab_pin.sym} 2720 2100 0 0 {name=l64_B lab=VDDV}
T {slot 3 P: main lobe, ~2.3-3.0 mA at tt (target 3.9)} 2800 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2100 0 0 {name=MN3 l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 2070 0 0 {name=l65_D lab=X}
C {devices/lab_pin.sym} 3280 2100 0 0 {name=l65_G lab=gn3}
C {devices/lab_pin.sym} 3320 2130 0 0 {name=l65_S lab=VSS}
C {devices/lab_pin.sym} 3320 2100 0 0 {name=l65_B lab=VSS}
T {slot 3 N: main lobe, ~2.3-3.0 mA at tt (target 3.9)} 3400 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2300 0 0 {name=MPP4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2330 0 0 {name=l66_D lab=hp4}
C {devices/lab_pin.sym} 280 2300 0 0 {name=l66_G lab=ep4}
C {devices/lab_pin.sym} 320 2270 0 0 {name=l66_S lab=VDDV}
C {devices/lab_pin.sym} 320 2300 0 0 {name=l66_B lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=MNP4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 0 {name=l67_D lab=hp4}
C {devices/lab_pin.sym} 880 2300 0 0 {name=l67_G lab=ep4}
C {devices/lab_pin.sym} 920 2330 0 0 {name=l67_S lab=VSS}
C {devices/lab_pin.sym} 920 2300 0 0 {name=l67_B lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 2300 0 0 {name=RGP4 w=1u l=2.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 2270 0 0 {name=l68_P lab=hp4}
C {devices/lab_pin.sym} 1500 2330 0 0 {name=l68_M lab=gp4}
T {P4 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 1600 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2300 0 0 {name=MPN4 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 2330 0 0 {name=l69_D lab=hn4}
C {devices/lab_pin.sym} 2080 2300 0 0 {name=l69_G lab=en4}
C {devices/lab_pin.sym} 2120 2270 0 0 {name=l69_S lab=VDDV}
C {devices/lab_pin.sym} 2120 2300 0 0 {name=l69_B lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2300 0 0 {name=MNN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 2270 0 0 {name=l70_D lab=hn4}
C {devices/lab_pin.sym} 2680 2300 0 0 {name=l70_G lab=en4}
C {devices/lab_pin.sym} 2720 2330 0 0 {name=l70_S lab=VSS}
C {devices/lab_pin.sym} 2720 2300 0 0 {name=l70_B lab=VSS}
C {sg13g2_pr/rppd.sym} 3300 2300 0 0 {name=RGN4 w=1u l=7.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3300 2270 0 0 {name=l71_P lab=hn4}
C {devices/lab_pin.sym} 3300 2330 0 0 {name=l71_M lab=gn4}
T {N4 gate R: ramp ~ R*Cg, a triangle of ~150 ps base} 3400 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2500 0 0 {name=MP4 l=0.13u w=15u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2530 0 0 {name=l72_D lab=X}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l72_G lab=gp4}
C {devices/lab_pin.sym} 320 2470 0 0 {name=l72_S lab=VDDV}
C {devices/lab_pin.sym} 320 2500 0 0 {name=l72_B lab=VDDV}
T {slot 4 P: ~1.7-2.0 mA at tt (target 2.5)} 400 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=MN4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 0 {name=l73_D lab=X}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l73_G lab=gn4}
C {devices/lab_pin.sym} 920 2530 0 0 {name=l73_S lab=VSS}
C {devices/lab_pin.sym} 920 2500 0 0 {name=l73_B lab=VSS}
T {slot 4 N: ~1.7-2.0 mA at tt (target 2.5)} 1000 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 2500 0 0 {name=RXT w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 2470 0 0 {name=l74_P lab=VDDV}
C {devices/lab_pin.sym} 1500 2530 0 0 {name=l74_M lab=X}
T {X divider leg ~5 kohm: Thevenin 2.5 kohm, ~120 uA static} 1600 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 2500 0 0 {name=RXB w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 2470 0 0 {name=l75_P lab=X}
C {devices/lab_pin.sym} 2100 2530 0 0 {name=l75_M lab=VSS}
T {as xrxt: X at VDDV/2, rides the rail (R7)} 2200 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 2500 0 0 {name=CC model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 2470 0 0 {name=l76_c0 lab=ANT}
C {devices/lab_pin.sym} 2700 2530 0 0 {name=l76_c1 lab=X}
T {Cc ~1.74 pF (1156 um2): bottom plate on X, top on ANT} 2800 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 2500 0 0 {name=MPW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3320 2530 0 0 {name=l77_D lab=wi}
C {devices/lab_pin.sym} 3280 2500 0 0 {name=l77_G lab=wb3}
C {devices/lab_pin.sym} 3320 2470 0 0 {name=l77_S lab=VDDV}
C {devices/lab_pin.sym} 3320 2500 0 0 {name=l77_B lab=VDDV}
T {minimum inverter: loads slot 3's window by ~0.6 fF (R1)} 3400 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=MNW l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 2670 0 0 {name=l78_D lab=wi}
C {devices/lab_pin.sym} 280 2700 0 0 {name=l78_G lab=wb3}
C {devices/lab_pin.sym} 320 2730 0 0 {name=l78_S lab=VSS}
C {devices/lab_pin.sym} 320 2700 0 0 {name=l78_B lab=VSS}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 900 2700 0 0 {name=xwin VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 860 2700 0 0 {name=l79_A lab=wi}
C {devices/lab_pin.sym} 940 2700 0 0 {name=l79_X lab=WIN}
T {drives the detector's sampling switch gate} 1000 2750 0 0 0.2 0.2 {}
