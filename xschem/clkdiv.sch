v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkdiv: /1 /2 /4 /8 pulse clock from CLK by a counter and a kit clock gate; two-flop release after RSTN} 0 -320 0 0 0.4 0.4 {}
T {RATE 00 /8 (50 MHz), 01 /4, 10 /2, 11 /1. PCLK rises on the 3rd CLK rise after RSTN rises, then every N-th.} 0 -260 0 0 0.25 0.25 {}
T {All flops on VDDV, asynchronously reset by RSTN; RATE/PEN registered at the counter's wrap.} 0 -220 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -180 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 -120 0 0 {name=p4 lab=RSTN}
C {devices/ipin.sym} 0 -100 0 0 {name=p5 lab=RATE0}
C {devices/ipin.sym} 0 -80 0 0 {name=p6 lab=RATE1}
C {devices/ipin.sym} 0 -60 0 0 {name=p7 lab=PEN}
C {devices/opin.sym} 0 -40 0 0 {name=p8 lab=PCLK}
C {devices/opin.sym} 0 -20 0 0 {name=p9 lab=PRE}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 150 0 0 {name=xck VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 150 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 340 150 0 0 {name=l2 sig_type=std_logic lab=ck}
T {CLK pin lands on one gate; buf_4 drives 8 flops and the clock gate (~40 fF) with ~60 ps edges} 410 195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1200 150 0 0 {name=xrb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l3 sig_type=std_logic lab=RSTN}
C {devices/lab_pin.sym} 1240 150 0 0 {name=l4 sig_type=std_logic lab=rb}
T {RSTN to every flop's asynchronous reset} 1310 195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 150 0 0 {name=xs1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2010 130 0 0 {name=l5 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2010 150 0 0 {name=l6 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2010 170 0 0 {name=l7 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2190 130 0 0 {name=l8 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2190 150 0 0 {name=l9 sig_type=std_logic lab=s1b}
T {synchroniser 1: D tied to VDDV, reset by RSTN} 2210 195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3000 150 0 0 {name=xs2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2910 130 0 0 {name=l10 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2910 150 0 0 {name=l11 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2910 170 0 0 {name=l12 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 3090 130 0 0 {name=l13 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 3090 150 0 0 {name=l14 sig_type=std_logic lab=runb}
T {synchroniser 2: run rises on the 2nd CLK rise after RSTN rises} 3110 195 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 450 0 0 {name=xc0 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 210 430 0 0 {name=l15 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 210 450 0 0 {name=l16 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 210 470 0 0 {name=l17 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 390 430 0 0 {name=l18 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 390 450 0 0 {name=l19 sig_type=std_logic lab=c0b}
T {counter bit 0, counts only while run} 410 495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 450 0 0 {name=xc1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1110 430 0 0 {name=l20 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1110 450 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1110 470 0 0 {name=l22 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1290 430 0 0 {name=l23 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1290 450 0 0 {name=l24 sig_type=std_logic lab=c1b}
T {counter bit 1} 1310 495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 450 0 0 {name=xc2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2010 430 0 0 {name=l25 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2010 450 0 0 {name=l26 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 2010 470 0 0 {name=l27 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2190 430 0 0 {name=l28 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2190 450 0 0 {name=l29 sig_type=std_logic lab=c2b}
T {counter bit 2: free-running mod 8 serves /1 /2 /4 /8} 2210 495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 3000 450 0 0 {name=xn0 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2940 430 0 0 {name=l30 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 2940 470 0 0 {name=l31 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 3060 450 0 0 {name=l32 sig_type=std_logic lab=n0}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 750 0 0 {name=xa1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 240 730 0 0 {name=l33 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 240 770 0 0 {name=l34 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 360 750 0 0 {name=l35 sig_type=std_logic lab=a1}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1200 750 0 0 {name=xn1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 730 0 0 {name=l36 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1140 770 0 0 {name=l37 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1260 750 0 0 {name=l38 sig_type=std_logic lab=n1}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2100 750 0 0 {name=xa2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2040 710 0 0 {name=l39 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 2040 750 0 0 {name=l40 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2040 790 0 0 {name=l41 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 2160 750 0 0 {name=l42 sig_type=std_logic lab=a2}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 3000 750 0 0 {name=xn2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2940 730 0 0 {name=l43 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2940 770 0 0 {name=l44 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 3060 750 0 0 {name=l45 sig_type=std_logic lab=n2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 1050 0 0 {name=xw7 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 240 1010 0 0 {name=l46 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 240 1050 0 0 {name=l47 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 240 1090 0 0 {name=l48 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 360 1050 0 0 {name=l49 sig_type=std_logic lab=w7b}
T {w7b low at count 7} 410 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 1050 0 0 {name=xld VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l50 sig_type=std_logic lab=w7b}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=l51 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1260 1050 0 0 {name=l52 sig_type=std_logic lab=ld}
T {ld: RATE and PEN load at the wrap (count 7 -> 0), and every cycle before release, so the first pulse has them} 1310 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 2100 1050 0 0 {name=xm0 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2060 1030 0 0 {name=l53 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 2060 1070 0 0 {name=l54 sig_type=std_logic lab=RATE0}
C {devices/lab_pin.sym} 2060 1110 0 0 {name=l55 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 2140 1050 0 0 {name=l56 sig_type=std_logic lab=d0}
T {hold or load RATE0} 2210 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 3000 1050 0 0 {name=xm1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2960 1030 0 0 {name=l57 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2960 1070 0 0 {name=l58 sig_type=std_logic lab=RATE1}
C {devices/lab_pin.sym} 2960 1110 0 0 {name=l59 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 3040 1050 0 0 {name=l60 sig_type=std_logic lab=d1}
T {hold or load RATE1} 3110 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 300 1350 0 0 {name=xmp VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l61 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 260 1370 0 0 {name=l62 sig_type=std_logic lab=PEN}
C {devices/lab_pin.sym} 260 1410 0 0 {name=l63 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 340 1350 0 0 {name=l64 sig_type=std_logic lab=dp}
T {hold or load PEN} 410 1395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 1350 0 0 {name=xr0 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1110 1330 0 0 {name=l65 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1110 1350 0 0 {name=l66 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1110 1370 0 0 {name=l67 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 1290 1330 0 0 {name=l68 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1290 1350 0 0 {name=l69 sig_type=std_logic lab=r0b}
T {RATE0 register} 1310 1395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 1350 0 0 {name=xr1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2010 1330 0 0 {name=l70 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2010 1350 0 0 {name=l71 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2010 1370 0 0 {name=l72 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 2190 1330 0 0 {name=l73 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 2190 1350 0 0 {name=l74 sig_type=std_logic lab=r1b}
T {RATE1 register} 2210 1395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3000 1350 0 0 {name=xpe VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2910 1330 0 0 {name=l75 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2910 1350 0 0 {name=l76 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 2910 1370 0 0 {name=l77 sig_type=std_logic lab=rb}
C {devices/lab_pin.sym} 3090 1330 0 0 {name=l78 sig_type=std_logic lab=pe}
C {devices/lab_pin.sym} 3090 1350 0 0 {name=l79 sig_type=std_logic lab=peb}
T {PEN register} 3110 1395 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 1650 0 0 {name=xk0 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 240 1630 0 0 {name=l80 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 240 1670 0 0 {name=l81 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 360 1650 0 0 {name=l82 sig_type=std_logic lab=m0}
T {m0: c0 must be 0 unless /1 (11)} 410 1695 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 1650 0 0 {name=xk2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 1630 0 0 {name=l83 sig_type=std_logic lab=r0}
C {devices/lab_pin.sym} 1140 1670 0 0 {name=l84 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 1260 1650 0 0 {name=l85 sig_type=std_logic lab=m2}
T {m2: c2 must be 0 at /8 (00); m1 = r1b (/4, /8)} 1310 1695 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 2100 1650 0 0 {name=xz1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2020 1590 0 0 {name=l86 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l87 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=l88 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 2020 1710 0 0 {name=l89 sig_type=std_logic lab=r1b}
C {devices/lab_pin.sym} 2180 1650 0 0 {name=l90 sig_type=std_logic lab=z01}
T {z01: masked c0, c1 are 0} 2210 1695 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 1650 0 0 {name=xz2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2940 1630 0 0 {name=l91 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 2940 1670 0 0 {name=l92 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 3060 1650 0 0 {name=l93 sig_type=std_logic lab=z2}
T {z2: masked c2 is 0} 3110 1695 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 1950 0 0 {name=xf1 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 240 1910 0 0 {name=l94 sig_type=std_logic lab=z01}
C {devices/lab_pin.sym} 240 1950 0 0 {name=l95 sig_type=std_logic lab=z2}
C {devices/lab_pin.sym} 240 1990 0 0 {name=l96 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 360 1950 0 0 {name=l97 sig_type=std_logic lab=f1b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1200 1950 0 0 {name=xf2 VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 1930 0 0 {name=l98 sig_type=std_logic lab=f1b}
C {devices/lab_pin.sym} 1140 1970 0 0 {name=l99 sig_type=std_logic lab=peb}
C {devices/lab_pin.sym} 1260 1950 0 0 {name=l100 sig_type=std_logic lab=fire}
T {fire = run & PEN & count 0 (mod N): settles in the CLK high phase after the rise that set it} 1310 1995 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 2100 1950 0 0 {name=xcg VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2010 1940 0 0 {name=l101 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2010 1960 0 0 {name=l102 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 2190 1940 0 0 {name=l103 sig_type=std_logic lab=gclk}
T {clock gate: latch open while CLK low, so PCLK is always a whole CLK high phase (1.25 ns): no runt (R8)} 2210 1995 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 3000 1950 0 0 {name=xpo VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2960 1950 0 0 {name=l104 sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 3040 1950 0 0 {name=l105 sig_type=std_logic lab=PCLK}
T {drives the shaper's latch gate and delay chain (~10-20 fF)} 3110 1995 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 2250 0 0 {name=xpr VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 2250 0 0 {name=l106 sig_type=std_logic lab=runb}
C {devices/lab_pin.sym} 340 2250 0 0 {name=l107 sig_type=std_logic lab=PRE}
T {PRE high until release} 410 2295 0 0 0.2 0.2 {}
