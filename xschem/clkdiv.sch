v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdiv.sch   pulse clock divider with restart and registered rate} 0 -420 0 0 0.4 0.4 {}
T {RATE 00 /8 (50 MHz), 01 /4, 10 /2, 11 /1. PCLK rises on the first CLK rise that sees PEN high and PRE low, then every N.} 0 -380 0 0 0.25 0.25 {}
T {RATEQ loads only while PEN is low: the sequencer holds PEN low for 2 CLK around a RATE change.} 0 -350 0 0 0.25 0.25 {}
T {Every flop is on VDDV and reset by RSTN. The count is held at 0 while PEN is low.} 0 -320 0 0 0.25 0.25 {}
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
T {CLK pin on one gate; 8 clock pins, ~30 fF} 140 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 200 250 0 0 {name=xrb VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 250 130 250 {lab=RSTN}
C {devices/lab_pin.sym} 130 250 0 0 {name=l3 sig_type=std_logic lab=RSTN}
N 240 250 270 250 {lab=rb}
C {devices/lab_pin.sym} 270 250 0 1 {name=l4 sig_type=std_logic lab=rb}
T {RSTN to 7 asynchronous resets} 140 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 200 400 0 0 {name=xdp VDD=VDDV VSS=VSS prefix=sg13g2_}
N 160 400 130 400 {lab=PEN}
C {devices/lab_pin.sym} 130 400 0 0 {name=l5 sig_type=std_logic lab=PEN}
N 240 400 270 400 {lab=pend0}
C {devices/lab_pin.sym} 270 400 0 1 {name=l6 sig_type=std_logic lab=pend0}
T {hold: 80-180 ps, PEN launched on the CLK rise} 140 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 100 0 0 {name=xs1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 80 530 80 {lab=ck}
C {devices/lab_pin.sym} 530 80 0 0 {name=l7 sig_type=std_logic lab=ck}
N 560 100 530 100 {lab=VDDV}
C {devices/lab_pin.sym} 530 100 0 0 {name=l8 sig_type=std_logic lab=VDDV}
N 560 120 530 120 {lab=rb}
C {devices/lab_pin.sym} 530 120 0 0 {name=l9 sig_type=std_logic lab=rb}
N 740 80 770 80 {lab=s1}
C {devices/lab_pin.sym} 770 80 0 1 {name=l10 sig_type=std_logic lab=s1}
T {release 1: D tied high} 590 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 650 300 0 0 {name=xs2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 560 280 530 280 {lab=ck}
C {devices/lab_pin.sym} 530 280 0 0 {name=l11 sig_type=std_logic lab=ck}
N 560 300 530 300 {lab=s1}
C {devices/lab_pin.sym} 530 300 0 0 {name=l12 sig_type=std_logic lab=s1}
N 560 320 530 320 {lab=rb}
C {devices/lab_pin.sym} 530 320 0 0 {name=l13 sig_type=std_logic lab=rb}
N 740 280 770 280 {lab=run}
C {devices/lab_pin.sym} 770 280 0 1 {name=l14 sig_type=std_logic lab=run}
N 740 300 770 300 {lab=PRE}
C {devices/lab_pin.sym} 770 300 0 1 {name=l15 sig_type=std_logic lab=PRE}
T {release 2: PRE low after the 2nd CLK rise, ~10 fF} 590 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 650 500 0 0 {name=xpg VDD=VDDV VSS=VSS prefix=sg13g2_}
N 590 480 560 480 {lab=pend0}
C {devices/lab_pin.sym} 560 480 0 0 {name=l16 sig_type=std_logic lab=pend0}
N 590 520 560 520 {lab=run}
C {devices/lab_pin.sym} 560 520 0 0 {name=l17 sig_type=std_logic lab=run}
N 710 500 740 500 {lab=pgo}
C {devices/lab_pin.sym} 740 500 0 1 {name=l18 sig_type=std_logic lab=pgo}
T {PEN counts once PRE is low} 590 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1150 100 0 0 {name=xm0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1110 80 1080 80 {lab=RATE0}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l19 sig_type=std_logic lab=RATE0}
N 1110 120 1080 120 {lab=RATEQ0}
C {devices/lab_pin.sym} 1080 120 0 0 {name=l20 sig_type=std_logic lab=RATEQ0}
N 1110 160 1080 160 {lab=pgo}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l21 sig_type=std_logic lab=pgo}
N 1190 100 1220 100 {lab=dq0}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l22 sig_type=std_logic lab=dq0}
T {load while PEN is low; no hold fix needed} 1090 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 300 0 0 {name=xq0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1060 280 1030 280 {lab=ck}
C {devices/lab_pin.sym} 1030 280 0 0 {name=l23 sig_type=std_logic lab=ck}
N 1060 300 1030 300 {lab=dq0}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l24 sig_type=std_logic lab=dq0}
N 1060 320 1030 320 {lab=rb}
C {devices/lab_pin.sym} 1030 320 0 0 {name=l25 sig_type=std_logic lab=rb}
N 1240 280 1270 280 {lab=RATEQ0}
C {devices/lab_pin.sym} 1270 280 0 1 {name=l26 sig_type=std_logic lab=RATEQ0}
T {RATEQ: divide ratio and shunt code together} 1090 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 1150 500 0 0 {name=xm1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1110 480 1080 480 {lab=RATE1}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l27 sig_type=std_logic lab=RATE1}
N 1110 520 1080 520 {lab=RATEQ1}
C {devices/lab_pin.sym} 1080 520 0 0 {name=l28 sig_type=std_logic lab=RATEQ1}
N 1110 560 1080 560 {lab=pgo}
C {devices/lab_pin.sym} 1080 560 0 0 {name=l29 sig_type=std_logic lab=pgo}
N 1190 500 1220 500 {lab=dq1}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l30 sig_type=std_logic lab=dq1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1150 700 0 0 {name=xq1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1060 680 1030 680 {lab=ck}
C {devices/lab_pin.sym} 1030 680 0 0 {name=l31 sig_type=std_logic lab=ck}
N 1060 700 1030 700 {lab=dq1}
C {devices/lab_pin.sym} 1030 700 0 0 {name=l32 sig_type=std_logic lab=dq1}
N 1060 720 1030 720 {lab=rb}
C {devices/lab_pin.sym} 1030 720 0 0 {name=l33 sig_type=std_logic lab=rb}
N 1240 680 1270 680 {lab=RATEQ1}
C {devices/lab_pin.sym} 1270 680 0 1 {name=l34 sig_type=std_logic lab=RATEQ1}
T {Q drives the shunt decoder, ~15 fF} 1090 790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1650 100 0 0 {name=xn0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 80 1560 80 {lab=c0b}
C {devices/lab_pin.sym} 1560 80 0 0 {name=l35 sig_type=std_logic lab=c0b}
N 1590 120 1560 120 {lab=pgo}
C {devices/lab_pin.sym} 1560 120 0 0 {name=l36 sig_type=std_logic lab=pgo}
N 1710 100 1740 100 {lab=n0}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l37 sig_type=std_logic lab=n0}
T {count bit 0} 1590 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1650 250 0 0 {name=xc0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1560 230 1530 230 {lab=ck}
C {devices/lab_pin.sym} 1530 230 0 0 {name=l38 sig_type=std_logic lab=ck}
N 1560 250 1530 250 {lab=n0}
C {devices/lab_pin.sym} 1530 250 0 0 {name=l39 sig_type=std_logic lab=n0}
N 1560 270 1530 270 {lab=rb}
C {devices/lab_pin.sym} 1530 270 0 0 {name=l40 sig_type=std_logic lab=rb}
N 1740 230 1770 230 {lab=c0}
C {devices/lab_pin.sym} 1770 230 0 1 {name=l41 sig_type=std_logic lab=c0}
N 1740 250 1770 250 {lab=c0b}
C {devices/lab_pin.sym} 1770 250 0 1 {name=l42 sig_type=std_logic lab=c0b}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1650 450 0 0 {name=xt1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 430 1560 430 {lab=c0}
C {devices/lab_pin.sym} 1560 430 0 0 {name=l43 sig_type=std_logic lab=c0}
N 1590 470 1560 470 {lab=c1}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l44 sig_type=std_logic lab=c1}
N 1710 450 1740 450 {lab=t1}
C {devices/lab_pin.sym} 1740 450 0 1 {name=l45 sig_type=std_logic lab=t1}
T {count bit 1} 1590 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1650 600 0 0 {name=xn1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1590 580 1560 580 {lab=t1}
C {devices/lab_pin.sym} 1560 580 0 0 {name=l46 sig_type=std_logic lab=t1}
N 1590 620 1560 620 {lab=pgo}
C {devices/lab_pin.sym} 1560 620 0 0 {name=l47 sig_type=std_logic lab=pgo}
N 1710 600 1740 600 {lab=n1}
C {devices/lab_pin.sym} 1740 600 0 1 {name=l48 sig_type=std_logic lab=n1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1650 750 0 0 {name=xc1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1560 730 1530 730 {lab=ck}
C {devices/lab_pin.sym} 1530 730 0 0 {name=l49 sig_type=std_logic lab=ck}
N 1560 750 1530 750 {lab=n1}
C {devices/lab_pin.sym} 1530 750 0 0 {name=l50 sig_type=std_logic lab=n1}
N 1560 770 1530 770 {lab=rb}
C {devices/lab_pin.sym} 1530 770 0 0 {name=l51 sig_type=std_logic lab=rb}
N 1740 730 1770 730 {lab=c1}
C {devices/lab_pin.sym} 1770 730 0 1 {name=l52 sig_type=std_logic lab=c1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2150 100 0 0 {name=xa01 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2090 80 2060 80 {lab=c0}
C {devices/lab_pin.sym} 2060 80 0 0 {name=l53 sig_type=std_logic lab=c0}
N 2090 120 2060 120 {lab=c1}
C {devices/lab_pin.sym} 2060 120 0 0 {name=l54 sig_type=std_logic lab=c1}
N 2210 100 2240 100 {lab=c01}
C {devices/lab_pin.sym} 2240 100 0 1 {name=l55 sig_type=std_logic lab=c01}
T {count bit 2} 2090 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 2150 250 0 0 {name=xt2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2090 230 2060 230 {lab=c2}
C {devices/lab_pin.sym} 2060 230 0 0 {name=l56 sig_type=std_logic lab=c2}
N 2090 270 2060 270 {lab=c01}
C {devices/lab_pin.sym} 2060 270 0 0 {name=l57 sig_type=std_logic lab=c01}
N 2210 250 2240 250 {lab=t2}
C {devices/lab_pin.sym} 2240 250 0 1 {name=l58 sig_type=std_logic lab=t2}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2150 400 0 0 {name=xn2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2090 380 2060 380 {lab=t2}
C {devices/lab_pin.sym} 2060 380 0 0 {name=l59 sig_type=std_logic lab=t2}
N 2090 420 2060 420 {lab=pgo}
C {devices/lab_pin.sym} 2060 420 0 0 {name=l60 sig_type=std_logic lab=pgo}
N 2210 400 2240 400 {lab=n2}
C {devices/lab_pin.sym} 2240 400 0 1 {name=l61 sig_type=std_logic lab=n2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2150 550 0 0 {name=xc2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2060 530 2030 530 {lab=ck}
C {devices/lab_pin.sym} 2030 530 0 0 {name=l62 sig_type=std_logic lab=ck}
N 2060 550 2030 550 {lab=n2}
C {devices/lab_pin.sym} 2030 550 0 0 {name=l63 sig_type=std_logic lab=n2}
N 2060 570 2030 570 {lab=rb}
C {devices/lab_pin.sym} 2030 570 0 0 {name=l64 sig_type=std_logic lab=rb}
N 2240 530 2270 530 {lab=c2}
C {devices/lab_pin.sym} 2270 530 0 1 {name=l65 sig_type=std_logic lab=c2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2650 100 0 0 {name=xm2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2590 80 2560 80 {lab=RATEQ1}
C {devices/lab_pin.sym} 2560 80 0 0 {name=l66 sig_type=std_logic lab=RATEQ1}
N 2590 120 2560 120 {lab=RATEQ0}
C {devices/lab_pin.sym} 2560 120 0 0 {name=l67 sig_type=std_logic lab=RATEQ0}
N 2710 100 2740 100 {lab=m2}
C {devices/lab_pin.sym} 2740 100 0 1 {name=l68 sig_type=std_logic lab=m2}
T {bit 2 counts at /8 only} 2590 150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2650 250 0 0 {name=xk2 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2590 230 2560 230 {lab=c2}
C {devices/lab_pin.sym} 2560 230 0 0 {name=l69 sig_type=std_logic lab=c2}
N 2590 270 2560 270 {lab=m2}
C {devices/lab_pin.sym} 2560 270 0 0 {name=l70 sig_type=std_logic lab=m2}
N 2710 250 2740 250 {lab=k2}
C {devices/lab_pin.sym} 2740 250 0 1 {name=l71 sig_type=std_logic lab=k2}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 2650 400 0 0 {name=xk1 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2590 380 2560 380 {lab=RATEQ1}
C {devices/lab_pin.sym} 2560 380 0 0 {name=l72 sig_type=std_logic lab=RATEQ1}
N 2590 420 2560 420 {lab=c1}
C {devices/lab_pin.sym} 2560 420 0 0 {name=l73 sig_type=std_logic lab=c1}
N 2710 400 2740 400 {lab=k1}
C {devices/lab_pin.sym} 2740 400 0 1 {name=l74 sig_type=std_logic lab=k1}
T {bit 1 counts at /8 and /4} 2590 450 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2650 550 0 0 {name=xmn VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2590 530 2560 530 {lab=RATEQ1}
C {devices/lab_pin.sym} 2560 530 0 0 {name=l75 sig_type=std_logic lab=RATEQ1}
N 2590 570 2560 570 {lab=RATEQ0}
C {devices/lab_pin.sym} 2560 570 0 0 {name=l76 sig_type=std_logic lab=RATEQ0}
N 2710 550 2740 550 {lab=m0n}
C {devices/lab_pin.sym} 2740 550 0 1 {name=l77 sig_type=std_logic lab=m0n}
T {bit 0 counts but at /1} 2590 600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2650 700 0 0 {name=xk0 VDD=VDDV VSS=VSS prefix=sg13g2_}
N 2590 680 2560 680 {lab=c0}
C {devices/lab_pin.sym} 2560 680 0 0 {name=l78 sig_type=std_logic lab=c0}
N 2590 720 2560 720 {lab=m0n}
C {devices/lab_pin.sym} 2560 720 0 0 {name=l79 sig_type=std_logic lab=m0n}
N 2710 700 2740 700 {lab=k0}
C {devices/lab_pin.sym} 2740 700 0 1 {name=l80 sig_type=std_logic lab=k0}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 3150 100 0 0 {name=xdue VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3090 60 3060 60 {lab=k0}
C {devices/lab_pin.sym} 3060 60 0 0 {name=l81 sig_type=std_logic lab=k0}
N 3090 100 3060 100 {lab=k1}
C {devices/lab_pin.sym} 3060 100 0 0 {name=l82 sig_type=std_logic lab=k1}
N 3090 140 3060 140 {lab=k2}
C {devices/lab_pin.sym} 3060 140 0 0 {name=l83 sig_type=std_logic lab=k2}
N 3210 100 3240 100 {lab=due}
C {devices/lab_pin.sym} 3240 100 0 1 {name=l84 sig_type=std_logic lab=due}
T {due at count 0 mod N} 3090 190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 3150 300 0 0 {name=xfi VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3090 280 3060 280 {lab=due}
C {devices/lab_pin.sym} 3060 280 0 0 {name=l85 sig_type=std_logic lab=due}
N 3090 320 3060 320 {lab=pgo}
C {devices/lab_pin.sym} 3060 320 0 0 {name=l86 sig_type=std_logic lab=pgo}
N 3210 300 3240 300 {lab=fire}
C {devices/lab_pin.sym} 3240 300 0 1 {name=l87 sig_type=std_logic lab=fire}
T {fire: PCLK on the next CLK rise} 3090 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 3150 500 0 0 {name=xcg VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3060 490 3030 490 {lab=ck}
C {devices/lab_pin.sym} 3030 490 0 0 {name=l88 sig_type=std_logic lab=ck}
N 3060 510 3030 510 {lab=fire}
C {devices/lab_pin.sym} 3030 510 0 0 {name=l89 sig_type=std_logic lab=fire}
N 3240 490 3270 490 {lab=gclk}
C {devices/lab_pin.sym} 3270 490 0 1 {name=l90 sig_type=std_logic lab=gclk}
T {whole CLK high phases only: gate latched while CLK low} 3090 550 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3650 100 0 0 {name=xpo VDD=VDDV VSS=VSS prefix=sg13g2_}
N 3610 100 3580 100 {lab=gclk}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l91 sig_type=std_logic lab=gclk}
N 3690 100 3720 100 {lab=PCLK}
C {devices/lab_pin.sym} 3720 100 0 1 {name=l92 sig_type=std_logic lab=PCLK}
T {PCLK: shaper flop and chain, ~15 fF} 3590 150 0 0 0.2 0.2 {}
