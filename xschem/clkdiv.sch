v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdiv.sch   pulse clock divider with restart and registered rate} 0 -420 0 0 0.4 0.4 {}
T {RATE 00 /8 (50 MHz), 01 /4, 10 /2, 11 /1. PCLK rises on the CLK rise after the one that samples PEN high (L = 1), then every N.} 0 -380 0 0 0.25 0.25 {}
T {A RATE change in a burst: the due rise sends no pulse and loads RATEQ; the new rate starts on the next rise.} 0 -350 0 0 0.25 0.25 {}
T {Every flop is on VDDV and reset by RSTN.} 0 -320 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -280 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -240 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 -220 0 0 {name=p4 lab=RSTN}
C {devices/ipin.sym} 0 -200 0 0 {name=p5 lab=RATE0}
C {devices/ipin.sym} 0 -180 0 0 {name=p6 lab=RATE1}
C {devices/ipin.sym} 0 -160 0 0 {name=p7 lab=PEN}
C {devices/opin.sym} 0 -140 0 0 {name=p8 lab=PCLK}
C {devices/opin.sym} 0 -120 0 0 {name=p9 lab=PRE}
C {devices/opin.sym} 0 -100 0 0 {name=p10 lab=RATEQ0}
C {devices/opin.sym} 0 -80 0 0 {name=p11 lab=RATEQ1}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 200 100 0 0 {name=xck VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 100 130 100 {lab=CLK}
C {devices/lab_pin.sym} 130 100 0 0 {name=l1 sig_type=std_logic lab=CLK}
N 240 100 270 100 {lab=ck}
C {devices/lab_pin.sym} 270 100 0 1 {name=l2 sig_type=std_logic lab=ck}
T {CLK pin on one gate; 13 clock pins, ~45 fF} 140 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 200 250 0 0 {name=xrb VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 250 130 250 {lab=RSTN}
C {devices/lab_pin.sym} 130 250 0 0 {name=l3 sig_type=std_logic lab=RSTN}
N 240 250 270 250 {lab=rb}
C {devices/lab_pin.sym} 270 250 0 1 {name=l4 sig_type=std_logic lab=rb}
T {RSTN to 12 asynchronous resets} 140 310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 420 0 0 {name=xdp VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 420 130 420 {lab=PEN}
C {devices/lab_pin.sym} 130 420 0 0 {name=l5 sig_type=std_logic lab=PEN}
N 240 420 270 420 {lab=pend0}
C {devices/lab_pin.sym} 270 420 0 1 {name=l6 sig_type=std_logic lab=pend0}
T {hold: 80-180 ps, for inputs launched on the CLK rise} 140 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 570 0 0 {name=xd0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 570 130 570 {lab=RATE0}
C {devices/lab_pin.sym} 130 570 0 0 {name=l7 sig_type=std_logic lab=RATE0}
N 240 570 270 570 {lab=rd0}
C {devices/lab_pin.sym} 270 570 0 1 {name=l8 sig_type=std_logic lab=rd0}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 720 0 0 {name=xd1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 720 130 720 {lab=RATE1}
C {devices/lab_pin.sym} 130 720 0 0 {name=l9 sig_type=std_logic lab=RATE1}
N 240 720 270 720 {lab=rd1}
C {devices/lab_pin.sym} 270 720 0 1 {name=l10 sig_type=std_logic lab=rd1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 100 0 0 {name=xs1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 80 530 80 {lab=ck}
C {devices/lab_pin.sym} 530 80 0 0 {name=l11 sig_type=std_logic lab=ck}
N 560 100 530 100 {lab=VDDV}
C {devices/lab_pin.sym} 530 100 0 0 {name=l12 sig_type=std_logic lab=VDDV}
N 560 120 530 120 {lab=rb}
C {devices/lab_pin.sym} 530 120 0 0 {name=l13 sig_type=std_logic lab=rb}
N 740 80 770 80 {lab=s1}
C {devices/lab_pin.sym} 770 80 0 1 {name=l14 sig_type=std_logic lab=s1}
T {release 1: D tied high} 590 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 250 0 0 {name=xs2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 230 530 230 {lab=ck}
C {devices/lab_pin.sym} 530 230 0 0 {name=l15 sig_type=std_logic lab=ck}
N 560 250 530 250 {lab=s1}
C {devices/lab_pin.sym} 530 250 0 0 {name=l16 sig_type=std_logic lab=s1}
N 560 270 530 270 {lab=rb}
C {devices/lab_pin.sym} 530 270 0 0 {name=l17 sig_type=std_logic lab=rb}
N 740 230 770 230 {lab=run}
C {devices/lab_pin.sym} 770 230 0 1 {name=l18 sig_type=std_logic lab=run}
N 740 250 770 250 {lab=runb}
C {devices/lab_pin.sym} 770 250 0 1 {name=l19 sig_type=std_logic lab=runb}
T {release 2: PRE low after the 2nd CLK rise} 590 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 650 420 0 0 {name=xpg VDD=VDDV VSS=VSS prefix=sg13g2_}
N 590 400 560 400 {lab=pend0}
C {devices/lab_pin.sym} 560 400 0 0 {name=l20 sig_type=std_logic lab=pend0}
N 590 440 560 440 {lab=s1}
C {devices/lab_pin.sym} 560 440 0 0 {name=l21 sig_type=std_logic lab=s1}
N 710 420 740 420 {lab=pend}
C {devices/lab_pin.sym} 740 420 0 1 {name=l22 sig_type=std_logic lab=pend}
T {PEN sampled from the 2nd rise on} 590 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 570 0 0 {name=xpe VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 550 530 550 {lab=ck}
C {devices/lab_pin.sym} 530 550 0 0 {name=l23 sig_type=std_logic lab=ck}
N 560 570 530 570 {lab=pend}
C {devices/lab_pin.sym} 530 570 0 0 {name=l24 sig_type=std_logic lab=pend}
N 560 590 530 590 {lab=rb}
C {devices/lab_pin.sym} 530 590 0 0 {name=l25 sig_type=std_logic lab=rb}
N 740 550 770 550 {lab=pe}
C {devices/lab_pin.sym} 770 550 0 1 {name=l26 sig_type=std_logic lab=pe}
N 740 570 770 570 {lab=peb}
C {devices/lab_pin.sym} 770 570 0 1 {name=l27 sig_type=std_logic lab=peb}
T {PEN sample} 590 1190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 720 0 0 {name=xpd VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 700 530 700 {lab=ck}
C {devices/lab_pin.sym} 530 700 0 0 {name=l28 sig_type=std_logic lab=ck}
N 560 720 530 720 {lab=pe}
C {devices/lab_pin.sym} 530 720 0 0 {name=l29 sig_type=std_logic lab=pe}
N 560 740 530 740 {lab=rb}
C {devices/lab_pin.sym} 530 740 0 0 {name=l30 sig_type=std_logic lab=rb}
N 740 700 770 700 {lab=pd}
C {devices/lab_pin.sym} 770 700 0 1 {name=l31 sig_type=std_logic lab=pd}
T {PEN one rise earlier: pe and not pd = start} 590 1490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 870 0 0 {name=xr0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 850 530 850 {lab=ck}
C {devices/lab_pin.sym} 530 850 0 0 {name=l32 sig_type=std_logic lab=ck}
N 560 870 530 870 {lab=rd0}
C {devices/lab_pin.sym} 530 870 0 0 {name=l33 sig_type=std_logic lab=rd0}
N 560 890 530 890 {lab=rb}
C {devices/lab_pin.sym} 530 890 0 0 {name=l34 sig_type=std_logic lab=rb}
N 740 850 770 850 {lab=rr0}
C {devices/lab_pin.sym} 770 850 0 1 {name=l35 sig_type=std_logic lab=rr0}
T {RATE sample, for the change test only} 590 1790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 1020 0 0 {name=xr1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 1000 530 1000 {lab=ck}
C {devices/lab_pin.sym} 530 1000 0 0 {name=l36 sig_type=std_logic lab=ck}
N 560 1020 530 1020 {lab=rd1}
C {devices/lab_pin.sym} 530 1020 0 0 {name=l37 sig_type=std_logic lab=rd1}
N 560 1040 530 1040 {lab=rb}
C {devices/lab_pin.sym} 530 1040 0 0 {name=l38 sig_type=std_logic lab=rb}
N 740 1000 770 1000 {lab=rr1}
C {devices/lab_pin.sym} 770 1000 0 1 {name=l39 sig_type=std_logic lab=rr1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1150 100 0 0 {name=xld VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1090 80 1060 80 {lab=peb}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l40 sig_type=std_logic lab=peb}
N 1090 120 1060 120 {lab=gap}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l41 sig_type=std_logic lab=gap}
N 1210 100 1240 100 {lab=ldq}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l42 sig_type=std_logic lab=ldq}
T {load while idle or at a gap} 1090 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1150 250 0 0 {name=xm0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1110 230 1080 230 {lab=rq0}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l43 sig_type=std_logic lab=rq0}
N 1110 270 1080 270 {lab=rd0}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l44 sig_type=std_logic lab=rd0}
N 1110 310 1080 310 {lab=ldq}
C {devices/lab_pin.sym} 1080 310 0 0 {name=l45 sig_type=std_logic lab=ldq}
N 1190 250 1220 250 {lab=dq0}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l46 sig_type=std_logic lab=dq0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 420 0 0 {name=xq0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1060 400 1030 400 {lab=ck}
C {devices/lab_pin.sym} 1030 400 0 0 {name=l47 sig_type=std_logic lab=ck}
N 1060 420 1030 420 {lab=dq0}
C {devices/lab_pin.sym} 1030 420 0 0 {name=l48 sig_type=std_logic lab=dq0}
N 1060 440 1030 440 {lab=rb}
C {devices/lab_pin.sym} 1030 440 0 0 {name=l49 sig_type=std_logic lab=rb}
N 1240 400 1270 400 {lab=rq0}
C {devices/lab_pin.sym} 1270 400 0 1 {name=l50 sig_type=std_logic lab=rq0}
T {RATEQ: divide ratio and shunt code together} 1090 890 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1150 570 0 0 {name=xm1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1110 550 1080 550 {lab=rq1}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l51 sig_type=std_logic lab=rq1}
N 1110 590 1080 590 {lab=rd1}
C {devices/lab_pin.sym} 1080 590 0 0 {name=l52 sig_type=std_logic lab=rd1}
N 1110 630 1080 630 {lab=ldq}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l53 sig_type=std_logic lab=ldq}
N 1190 570 1220 570 {lab=dq1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l54 sig_type=std_logic lab=dq1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 740 0 0 {name=xq1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1060 720 1030 720 {lab=ck}
C {devices/lab_pin.sym} 1030 720 0 0 {name=l55 sig_type=std_logic lab=ck}
N 1060 740 1030 740 {lab=dq1}
C {devices/lab_pin.sym} 1030 740 0 0 {name=l56 sig_type=std_logic lab=dq1}
N 1060 760 1030 760 {lab=rb}
C {devices/lab_pin.sym} 1030 760 0 0 {name=l57 sig_type=std_logic lab=rb}
N 1240 720 1270 720 {lab=rq1}
C {devices/lab_pin.sym} 1270 720 0 1 {name=l58 sig_type=std_logic lab=rq1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1150 880 0 0 {name=xo0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1110 880 1080 880 {lab=rq0}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l59 sig_type=std_logic lab=rq0}
N 1190 880 1220 880 {lab=RATEQ0}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l60 sig_type=std_logic lab=RATEQ0}
T {to the shunt decoder, ~100 um} 1090 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1150 980 0 0 {name=xo1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1110 980 1080 980 {lab=rq1}
C {devices/lab_pin.sym} 1080 980 0 0 {name=l61 sig_type=std_logic lab=rq1}
N 1190 980 1220 980 {lab=RATEQ1}
C {devices/lab_pin.sym} 1220 980 0 1 {name=l62 sig_type=std_logic lab=RATEQ1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1650 100 0 0 {name=xn0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 80 1560 80 {lab=c0}
C {devices/lab_pin.sym} 1560 80 0 0 {name=l63 sig_type=std_logic lab=c0}
N 1590 120 1560 120 {lab=fire}
C {devices/lab_pin.sym} 1560 120 0 0 {name=l64 sig_type=std_logic lab=fire}
N 1710 100 1740 100 {lab=n0}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l65 sig_type=std_logic lab=n0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1950 100 0 0 {name=xc0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1860 80 1830 80 {lab=ck}
C {devices/lab_pin.sym} 1830 80 0 0 {name=l66 sig_type=std_logic lab=ck}
N 1860 100 1830 100 {lab=n0}
C {devices/lab_pin.sym} 1830 100 0 0 {name=l67 sig_type=std_logic lab=n0}
N 1860 120 1830 120 {lab=rb}
C {devices/lab_pin.sym} 1830 120 0 0 {name=l68 sig_type=std_logic lab=rb}
N 2040 80 2070 80 {lab=c0}
C {devices/lab_pin.sym} 2070 80 0 1 {name=l69 sig_type=std_logic lab=c0}
T {count bit 0} 1890 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1650 250 0 0 {name=xt1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 230 1560 230 {lab=c0}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l70 sig_type=std_logic lab=c0}
N 1590 270 1560 270 {lab=c1}
C {devices/lab_pin.sym} 1560 270 0 0 {name=l71 sig_type=std_logic lab=c1}
N 1710 250 1740 250 {lab=t1}
C {devices/lab_pin.sym} 1740 250 0 1 {name=l72 sig_type=std_logic lab=t1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1650 370 0 0 {name=xn1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 350 1560 350 {lab=t1}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l73 sig_type=std_logic lab=t1}
N 1590 390 1560 390 {lab=fire}
C {devices/lab_pin.sym} 1560 390 0 0 {name=l74 sig_type=std_logic lab=fire}
N 1710 370 1740 370 {lab=n1}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l75 sig_type=std_logic lab=n1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1950 370 0 0 {name=xc1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1860 350 1830 350 {lab=ck}
C {devices/lab_pin.sym} 1830 350 0 0 {name=l76 sig_type=std_logic lab=ck}
N 1860 370 1830 370 {lab=n1}
C {devices/lab_pin.sym} 1830 370 0 0 {name=l77 sig_type=std_logic lab=n1}
N 1860 390 1830 390 {lab=rb}
C {devices/lab_pin.sym} 1830 390 0 0 {name=l78 sig_type=std_logic lab=rb}
N 2040 350 2070 350 {lab=c1}
C {devices/lab_pin.sym} 2070 350 0 1 {name=l79 sig_type=std_logic lab=c1}
T {count bit 1} 1890 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1650 520 0 0 {name=xa01 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 500 1560 500 {lab=c0}
C {devices/lab_pin.sym} 1560 500 0 0 {name=l80 sig_type=std_logic lab=c0}
N 1590 540 1560 540 {lab=c1}
C {devices/lab_pin.sym} 1560 540 0 0 {name=l81 sig_type=std_logic lab=c1}
N 1710 520 1740 520 {lab=c01}
C {devices/lab_pin.sym} 1740 520 0 1 {name=l82 sig_type=std_logic lab=c01}
C {sg13g2_stdcells/sg13g2_xnor2_1.sym} 1650 640 0 0 {name=xt2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 620 1560 620 {lab=c2}
C {devices/lab_pin.sym} 1560 620 0 0 {name=l83 sig_type=std_logic lab=c2}
N 1590 660 1560 660 {lab=c01}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l84 sig_type=std_logic lab=c01}
N 1710 640 1740 640 {lab=t2}
C {devices/lab_pin.sym} 1740 640 0 1 {name=l85 sig_type=std_logic lab=t2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1650 760 0 0 {name=xn2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 740 1560 740 {lab=t2}
C {devices/lab_pin.sym} 1560 740 0 0 {name=l86 sig_type=std_logic lab=t2}
N 1590 780 1560 780 {lab=fire}
C {devices/lab_pin.sym} 1560 780 0 0 {name=l87 sig_type=std_logic lab=fire}
N 1710 760 1740 760 {lab=n2}
C {devices/lab_pin.sym} 1740 760 0 1 {name=l88 sig_type=std_logic lab=n2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1950 760 0 0 {name=xc2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1860 740 1830 740 {lab=ck}
C {devices/lab_pin.sym} 1830 740 0 0 {name=l89 sig_type=std_logic lab=ck}
N 1860 760 1830 760 {lab=n2}
C {devices/lab_pin.sym} 1830 760 0 0 {name=l90 sig_type=std_logic lab=n2}
N 1860 780 1830 780 {lab=rb}
C {devices/lab_pin.sym} 1830 780 0 0 {name=l91 sig_type=std_logic lab=rb}
N 2040 740 2070 740 {lab=c2}
C {devices/lab_pin.sym} 2070 740 0 1 {name=l92 sig_type=std_logic lab=c2}
T {count bit 2} 1890 1570 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2350 100 0 0 {name=xa012 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2290 60 2260 60 {lab=c0}
C {devices/lab_pin.sym} 2260 60 0 0 {name=l93 sig_type=std_logic lab=c0}
N 2290 100 2260 100 {lab=c1}
C {devices/lab_pin.sym} 2260 100 0 0 {name=l94 sig_type=std_logic lab=c1}
N 2290 140 2260 140 {lab=c2}
C {devices/lab_pin.sym} 2260 140 0 0 {name=l95 sig_type=std_logic lab=c2}
N 2410 100 2440 100 {lab=c012}
C {devices/lab_pin.sym} 2440 100 0 1 {name=l96 sig_type=std_logic lab=c012}
C {sg13g2_stdcells/sg13g2_mux4_1.sym} 2350 320 0 0 {name=xdue VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2310 260 2280 260 {lab=c012}
C {devices/lab_pin.sym} 2280 260 0 0 {name=l97 sig_type=std_logic lab=c012}
N 2310 300 2280 300 {lab=c01}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l98 sig_type=std_logic lab=c01}
N 2310 340 2280 340 {lab=c0}
C {devices/lab_pin.sym} 2280 340 0 0 {name=l99 sig_type=std_logic lab=c0}
N 2310 380 2280 380 {lab=VDDV}
C {devices/lab_pin.sym} 2280 380 0 0 {name=l100 sig_type=std_logic lab=VDDV}
N 2310 420 2280 420 {lab=rq0}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l101 sig_type=std_logic lab=rq0}
N 2310 450 2280 450 {lab=rq1}
C {devices/lab_pin.sym} 2280 450 0 0 {name=l102 sig_type=std_logic lab=rq1}
N 2390 320 2420 320 {lab=due}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l103 sig_type=std_logic lab=due}
T {due at count 7, 3, 1, 0} 2290 800 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 2350 600 0 0 {name=xx0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2290 580 2260 580 {lab=rr0}
C {devices/lab_pin.sym} 2260 580 0 0 {name=l104 sig_type=std_logic lab=rr0}
N 2290 620 2260 620 {lab=rq0}
C {devices/lab_pin.sym} 2260 620 0 0 {name=l105 sig_type=std_logic lab=rq0}
N 2410 600 2440 600 {lab=x0}
C {devices/lab_pin.sym} 2440 600 0 1 {name=l106 sig_type=std_logic lab=x0}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 2350 720 0 0 {name=xx1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2290 700 2260 700 {lab=rr1}
C {devices/lab_pin.sym} 2260 700 0 0 {name=l107 sig_type=std_logic lab=rr1}
N 2290 740 2260 740 {lab=rq1}
C {devices/lab_pin.sym} 2260 740 0 0 {name=l108 sig_type=std_logic lab=rq1}
N 2410 720 2440 720 {lab=x1}
C {devices/lab_pin.sym} 2440 720 0 1 {name=l109 sig_type=std_logic lab=x1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2350 840 0 0 {name=xsame VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2290 820 2260 820 {lab=x0}
C {devices/lab_pin.sym} 2260 820 0 0 {name=l110 sig_type=std_logic lab=x0}
N 2290 860 2260 860 {lab=x1}
C {devices/lab_pin.sym} 2260 860 0 0 {name=l111 sig_type=std_logic lab=x1}
N 2410 840 2440 840 {lab=same}
C {devices/lab_pin.sym} 2440 840 0 1 {name=l112 sig_type=std_logic lab=same}
T {RATE equals RATEQ} 2290 900 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2350 960 0 0 {name=xchg VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2310 960 2280 960 {lab=same}
C {devices/lab_pin.sym} 2280 960 0 0 {name=l113 sig_type=std_logic lab=same}
N 2390 960 2420 960 {lab=chg}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l114 sig_type=std_logic lab=chg}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2950 100 0 0 {name=xdn VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2890 80 2860 80 {lab=due}
C {devices/lab_pin.sym} 2860 80 0 0 {name=l115 sig_type=std_logic lab=due}
N 2890 120 2860 120 {lab=same}
C {devices/lab_pin.sym} 2860 120 0 0 {name=l116 sig_type=std_logic lab=same}
N 3010 100 3040 100 {lab=duen}
C {devices/lab_pin.sym} 3040 100 0 1 {name=l117 sig_type=std_logic lab=duen}
T {due, rate unchanged} 2890 160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2950 250 0 0 {name=xgo VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2890 210 2860 210 {lab=pd}
C {devices/lab_pin.sym} 2860 210 0 0 {name=l118 sig_type=std_logic lab=pd}
N 2890 250 2860 250 {lab=gb}
C {devices/lab_pin.sym} 2860 250 0 0 {name=l119 sig_type=std_logic lab=gb}
N 2890 290 2860 290 {lab=duen}
C {devices/lab_pin.sym} 2860 290 0 0 {name=l120 sig_type=std_logic lab=duen}
N 3010 250 3040 250 {lab=go}
C {devices/lab_pin.sym} 3040 250 0 1 {name=l121 sig_type=std_logic lab=go}
T {start, after a gap, or due} 2890 310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2950 420 0 0 {name=xfire VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2890 400 2860 400 {lab=pe}
C {devices/lab_pin.sym} 2860 400 0 0 {name=l122 sig_type=std_logic lab=pe}
N 2890 440 2860 440 {lab=go}
C {devices/lab_pin.sym} 2860 440 0 0 {name=l123 sig_type=std_logic lab=go}
N 3010 420 3040 420 {lab=fire}
C {devices/lab_pin.sym} 3040 420 0 1 {name=l124 sig_type=std_logic lab=fire}
T {fire: PCLK on the next CLK rise} 2890 480 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2950 600 0 0 {name=xy1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2890 560 2860 560 {lab=pe}
C {devices/lab_pin.sym} 2860 560 0 0 {name=l125 sig_type=std_logic lab=pe}
N 2890 600 2860 600 {lab=pd}
C {devices/lab_pin.sym} 2860 600 0 0 {name=l126 sig_type=std_logic lab=pd}
N 2890 640 2860 640 {lab=gb}
C {devices/lab_pin.sym} 2860 640 0 0 {name=l127 sig_type=std_logic lab=gb}
N 3010 600 3040 600 {lab=y1n}
C {devices/lab_pin.sym} 3040 600 0 1 {name=l128 sig_type=std_logic lab=y1n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2950 750 0 0 {name=xy2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2890 730 2860 730 {lab=due}
C {devices/lab_pin.sym} 2860 730 0 0 {name=l129 sig_type=std_logic lab=due}
N 2890 770 2860 770 {lab=chg}
C {devices/lab_pin.sym} 2860 770 0 0 {name=l130 sig_type=std_logic lab=chg}
N 3010 750 3040 750 {lab=y2n}
C {devices/lab_pin.sym} 3040 750 0 1 {name=l131 sig_type=std_logic lab=y2n}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2950 880 0 0 {name=xgap VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2890 860 2860 860 {lab=y1n}
C {devices/lab_pin.sym} 2860 860 0 0 {name=l132 sig_type=std_logic lab=y1n}
N 2890 900 2860 900 {lab=y2n}
C {devices/lab_pin.sym} 2860 900 0 0 {name=l133 sig_type=std_logic lab=y2n}
N 3010 880 3040 880 {lab=gap}
C {devices/lab_pin.sym} 3040 880 0 1 {name=l134 sig_type=std_logic lab=gap}
T {gap: due in a burst, RATE moved} 2890 940 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3300 880 0 0 {name=xg VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3210 860 3180 860 {lab=ck}
C {devices/lab_pin.sym} 3180 860 0 0 {name=l135 sig_type=std_logic lab=ck}
N 3210 880 3180 880 {lab=gap}
C {devices/lab_pin.sym} 3180 880 0 0 {name=l136 sig_type=std_logic lab=gap}
N 3210 900 3180 900 {lab=rb}
C {devices/lab_pin.sym} 3180 900 0 0 {name=l137 sig_type=std_logic lab=rb}
N 3390 880 3420 880 {lab=gb}
C {devices/lab_pin.sym} 3420 880 0 1 {name=l138 sig_type=std_logic lab=gb}
T {gap one rise earlier} 3240 1810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 3600 250 0 0 {name=xcg VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3510 240 3480 240 {lab=ck}
C {devices/lab_pin.sym} 3480 240 0 0 {name=l139 sig_type=std_logic lab=ck}
N 3510 260 3480 260 {lab=fire}
C {devices/lab_pin.sym} 3480 260 0 0 {name=l140 sig_type=std_logic lab=fire}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3850 240 0 0 {name=xpo VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3690 240 3730 240 {lab=gclk}
N 3730 240 3810 240 {lab=gclk}
C {devices/lab_pin.sym} 3810 240 0 0 {name=l141 sig_type=std_logic lab=gclk}
N 3890 240 3950 240 {lab=PCLK}
C {devices/lab_pin.sym} 3950 240 0 1 {name=l142 sig_type=std_logic lab=PCLK}
T {whole CLK high phases only: gate latched while CLK low} 3540 310 0 0 0.2 0.2 {}
T {PCLK: shaper flop and chain, ~15 fF} 3790 200 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3850 450 0 0 {name=xpr VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3810 450 3780 450 {lab=runb}
C {devices/lab_pin.sym} 3780 450 0 0 {name=l143 sig_type=std_logic lab=runb}
N 3890 450 3950 450 {lab=PRE}
C {devices/lab_pin.sym} 3950 450 0 1 {name=l144 sig_type=std_logic lab=PRE}
T {PRE high until release} 3790 490 0 0 0.2 0.2 {}
