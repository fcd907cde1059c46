v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 120 240 120 {lab=PRE}
N 360 160 420 160 {lab=pregb}
N 420 160 420 280 {lab=pregb}
N 420 280 420 480 {lab=pregb}
N 420 480 420 720 {lab=pregb}
N 420 280 700 280 {lab=pregb}
N 420 480 460 480 {lab=pregb}
N 460 480 680 480 {lab=pregb}
N 420 720 700 720 {lab=pregb}
N 500 240 540 240 {lab=PCLK}
N 540 240 600 240 {lab=PCLK}
N 600 240 700 240 {lab=PCLK}
N 600 240 600 440 {lab=PCLK}
N 600 440 680 440 {lab=PCLK}
N 500 460 680 460 {lab=DATA}
N 500 680 700 680 {lab=RSTN}
N 860 440 960 440 {lab=pol}
N 960 440 1060 440 {lab=pol}
N 860 460 900 460 {lab=polb}
N 900 460 900 560 {lab=polb}
N 900 560 960 560 {lab=polb}
N 960 560 1060 560 {lab=polb}
N 1140 440 1200 440 {lab=pn}
N 1200 440 1260 440 {lab=pn}
N 1140 560 1200 560 {lab=pp}
N 1200 560 1260 560 {lab=pp}
N 820 700 860 700 {lab=pbon}
N 860 700 920 700 {lab=pbon}
N 1000 700 1060 700 {lab=pbonb}
N 1060 700 1120 700 {lab=pbonb}
N 820 260 880 260 {lab=q0}
N 880 260 1220 260 {lab=q0}
N 1380 260 1410 260 {lab=q1}
N 1410 260 1520 260 {lab=q1}
N 1680 260 1710 260 {lab=q2}
N 1710 260 1820 260 {lab=q2}
N 1980 260 2010 260 {lab=q3}
N 2010 260 2120 260 {lab=q3}
N 2280 260 2310 260 {lab=q4}
N 2310 260 2420 260 {lab=q4}
N 2580 260 2610 260 {lab=c0}
N 2610 260 2710 260 {lab=c0}
N 2710 260 2720 260 {lab=c0}
N 2880 260 2910 260 {lab=c1}
N 2910 260 3010 260 {lab=c1}
N 3010 260 3020 260 {lab=c1}
N 3180 260 3210 260 {lab=c2}
N 3210 260 3310 260 {lab=c2}
N 3310 260 3320 260 {lab=c2}
N 3480 260 3510 260 {lab=c3}
N 3510 260 3610 260 {lab=c3}
N 3610 260 3620 260 {lab=c3}
N 3780 260 3810 260 {lab=c4}
N 3810 260 3910 260 {lab=c4}
N 3910 260 3920 260 {lab=c4}
N 4080 260 4110 260 {lab=cd}
N 4110 260 4180 260 {lab=cd}
N 2710 260 2710 1280 {lab=c0}
N 2890 1320 2920 1320 {lab=tz0}
N 2920 1320 2970 1320 {lab=tz0}
N 2890 1280 3000 1280 {lab=tn0}
N 3000 1280 3050 1280 {lab=tn0}
N 2890 1240 3080 1240 {lab=tp0}
N 3080 1240 3130 1240 {lab=tp0}
N 3010 260 3010 1100 {lab=c1}
N 3190 1140 3220 1140 {lab=tz1}
N 3220 1140 3270 1140 {lab=tz1}
N 3190 1100 3300 1100 {lab=tn1}
N 3300 1100 3350 1100 {lab=tn1}
N 3190 1060 3380 1060 {lab=tp1}
N 3380 1060 3430 1060 {lab=tp1}
N 3310 260 3310 920 {lab=c2}
N 3490 960 3520 960 {lab=tz2}
N 3520 960 3570 960 {lab=tz2}
N 3490 920 3600 920 {lab=tn2}
N 3600 920 3650 920 {lab=tn2}
N 3490 880 3680 880 {lab=tp2}
N 3680 880 3730 880 {lab=tp2}
N 3610 260 3610 740 {lab=c3}
N 3790 780 3820 780 {lab=tz3}
N 3820 780 3870 780 {lab=tz3}
N 3790 740 3900 740 {lab=tn3}
N 3900 740 3950 740 {lab=tn3}
N 3790 700 3980 700 {lab=tp3}
N 3980 700 4030 700 {lab=tp3}
N 3910 260 3910 560 {lab=c4}
N 4090 600 4120 600 {lab=tz4}
N 4120 600 4170 600 {lab=tz4}
N 4090 560 4200 560 {lab=tn4}
N 4200 560 4250 560 {lab=tn4}
N 4090 520 4280 520 {lab=tp4}
N 4280 520 4330 520 {lab=tp4}
N 2580 1550 2600 1550 {lab=VDDV}
N 2600 1550 2600 1520 {lab=VDDV}
N 2580 1490 2600 1490 {lab=VDDV}
N 2600 1490 2600 1520 {lab=VDDV}
N 2580 1520 2600 1520 {lab=VDDV}
N 2580 1490 2580 1470 {lab=VDDV}
N 2760 1490 2780 1490 {lab=VSS}
N 2780 1490 2780 1520 {lab=VSS}
N 2760 1550 2780 1550 {lab=VSS}
N 2780 1550 2780 1520 {lab=VSS}
N 2760 1520 2780 1520 {lab=VSS}
N 2760 1490 2760 1470 {lab=VSS}
N 2940 1550 2960 1550 {lab=VDDV}
N 2960 1550 2960 1520 {lab=VDDV}
N 2940 1490 2960 1490 {lab=VDDV}
N 2960 1490 2960 1520 {lab=VDDV}
N 2940 1520 2960 1520 {lab=VDDV}
N 2940 1490 2940 1470 {lab=VDDV}
N 3120 1490 3140 1490 {lab=VSS}
N 3140 1490 3140 1520 {lab=VSS}
N 3120 1550 3140 1550 {lab=VSS}
N 3140 1550 3140 1520 {lab=VSS}
N 3120 1520 3140 1520 {lab=VSS}
N 3120 1490 3120 1470 {lab=VSS}
N 3300 1550 3320 1550 {lab=VDDV}
N 3320 1550 3320 1520 {lab=VDDV}
N 3300 1490 3320 1490 {lab=VDDV}
N 3320 1490 3320 1520 {lab=VDDV}
N 3300 1520 3320 1520 {lab=VDDV}
N 3300 1490 3300 1470 {lab=VDDV}
N 3480 1490 3500 1490 {lab=VSS}
N 3500 1490 3500 1520 {lab=VSS}
N 3480 1550 3500 1550 {lab=VSS}
N 3500 1550 3500 1520 {lab=VSS}
N 3480 1520 3500 1520 {lab=VSS}
N 3480 1490 3480 1470 {lab=VSS}
N 3660 1550 3680 1550 {lab=VDDV}
N 3680 1550 3680 1520 {lab=VDDV}
N 3660 1490 3680 1490 {lab=VDDV}
N 3680 1490 3680 1520 {lab=VDDV}
N 3660 1520 3680 1520 {lab=VDDV}
N 3660 1490 3660 1470 {lab=VDDV}
N 3840 1490 3860 1490 {lab=VSS}
N 3860 1490 3860 1520 {lab=VSS}
N 3840 1550 3860 1550 {lab=VSS}
N 3860 1550 3860 1520 {lab=VSS}
N 3840 1520 3860 1520 {lab=VSS}
N 3840 1490 3840 1470 {lab=VSS}
N 480 1740 560 1740 {lab=fp1}
N 560 1740 710 1740 {lab=fp1}
N 890 1730 1000 1730 {lab=gp1}
N 480 1940 560 1940 {lab=fn1}
N 560 1940 710 1940 {lab=fn1}
N 890 1930 1000 1930 {lab=gn1}
N 1000 1730 1100 1730 {lab=gp1}
N 1100 1730 1100 1830 {lab=gp1}
N 1100 1830 1120 1830 {lab=gp1}
N 1000 1930 1100 1930 {lab=gn1}
N 1100 1930 1100 1850 {lab=gn1}
N 1100 1850 1120 1850 {lab=gn1}
N 1280 1840 1500 1840 {lab=X}
N 480 2160 560 2160 {lab=fp2}
N 560 2160 710 2160 {lab=fp2}
N 890 2150 1000 2150 {lab=gp2}
N 480 2360 560 2360 {lab=fn2}
N 560 2360 710 2360 {lab=fn2}
N 890 2350 1000 2350 {lab=gn2}
N 1000 2150 1100 2150 {lab=gp2}
N 1100 2150 1100 2250 {lab=gp2}
N 1100 2250 1120 2250 {lab=gp2}
N 1000 2350 1100 2350 {lab=gn2}
N 1100 2350 1100 2270 {lab=gn2}
N 1100 2270 1120 2270 {lab=gn2}
N 1280 2260 1500 2260 {lab=X}
N 480 2580 560 2580 {lab=fp3}
N 560 2580 710 2580 {lab=fp3}
N 890 2570 1000 2570 {lab=gp3}
N 480 2780 560 2780 {lab=fn3}
N 560 2780 710 2780 {lab=fn3}
N 890 2770 1000 2770 {lab=gn3}
N 1000 2570 1100 2570 {lab=gp3}
N 1100 2570 1100 2670 {lab=gp3}
N 1100 2670 1120 2670 {lab=gp3}
N 1000 2770 1100 2770 {lab=gn3}
N 1100 2770 1100 2690 {lab=gn3}
N 1100 2690 1120 2690 {lab=gn3}
N 1280 2680 1500 2680 {lab=X}
N 480 3000 560 3000 {lab=fp4}
N 560 3000 710 3000 {lab=fp4}
N 890 2990 1000 2990 {lab=gp4}
N 480 3200 560 3200 {lab=fn4}
N 560 3200 710 3200 {lab=fn4}
N 890 3190 1000 3190 {lab=gn4}
N 1000 2990 1100 2990 {lab=gp4}
N 1100 2990 1100 3090 {lab=gp4}
N 1100 3090 1120 3090 {lab=gp4}
N 1000 3190 1100 3190 {lab=gn4}
N 1100 3190 1100 3110 {lab=gn4}
N 1100 3110 1120 3110 {lab=gn4}
N 1280 3100 1500 3100 {lab=X}
N 1500 1840 1500 2030 {lab=X}
N 1500 2030 1500 2260 {lab=X}
N 1500 2260 1500 2450 {lab=X}
N 1500 2450 1500 2680 {lab=X}
N 1500 2680 1500 2870 {lab=X}
N 1500 2870 1500 3100 {lab=X}
N 1500 2030 1600 2030 {lab=X}
N 1600 2030 1800 2030 {lab=X}
N 1800 1970 1800 1950 {lab=VDDV}
N 1800 2090 1800 2110 {lab=VSS}
N 1500 2450 2000 2450 {lab=X}
N 2000 2360 2000 2390 {lab=xst}
N 2000 2540 2000 2510 {lab=xsb}
N 2000 2330 2020 2330 {lab=VDDV}
N 2020 2330 2020 2300 {lab=VDDV}
N 2020 2300 2000 2300 {lab=VDDV}
N 2000 2300 2000 2280 {lab=VDDV}
N 2000 2570 2020 2570 {lab=VSS}
N 2020 2570 2020 2600 {lab=VSS}
N 2020 2600 2000 2600 {lab=VSS}
N 2000 2600 2000 2620 {lab=VSS}
N 1500 2870 2000 2870 {lab=X}
N 2000 2810 2000 2770 {lab=ANT}
N 2000 2770 2200 2770 {lab=ANT}
N 1880 3260 1860 3260 {lab=hp3}
N 1860 3260 1860 3300 {lab=hp3}
N 1880 3340 1860 3340 {lab=hp3}
N 1860 3340 1860 3300 {lab=hp3}
N 1860 3300 1820 3300 {lab=hp3}
N 1920 3290 1920 3300 {lab=WIN}
N 1920 3310 1920 3300 {lab=WIN}
N 1920 3300 2000 3300 {lab=WIN}
N 2000 3300 2100 3300 {lab=WIN}
N 1920 3260 1940 3260 {lab=VDDV}
N 1940 3260 1940 3230 {lab=VDDV}
N 1940 3230 1920 3230 {lab=VDDV}
N 1920 3230 1920 3210 {lab=VDDV}
N 1920 3340 1940 3340 {lab=VSS}
N 1940 3340 1940 3370 {lab=VSS}
N 1940 3370 1920 3370 {lab=VSS}
N 1920 3370 1920 3390 {lab=VSS}
T {shaper.sch   four-phase pulse shaper and drivers} 0 -260 0 0 0.8 0.8 {}
T {Sizes of the blocks are the parameters under each symbol; wire loads at 0.15 fF/um.} 0 -180 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -100 0 1 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 -60 0 1 {name=p2 lab=VSS}
T {POL flop and fire gate} 0 0 0 0 0.5 0.5 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 160 0 0 {name=xgate VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/ipin.sym} 100 120 0 0 {name=p5 lab=PRE}
C {devices/lab_pin.sym} 240 160 0 0 {name=l1 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 240 200 0 0 {name=l2 sig_type=std_logic lab=cd}
C {devices/lab_wire.sym} 420 160 0 0 {name=l3 sig_type=std_logic lab=pregb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 760 260 0 0 {name=xfire VDD=VDDV VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 770 460 0 0 {name=xflop VDD=VDDV VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 760 700 0 0 {name=xpb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/cap_cpara.sym} 460 510 0 0 {name=Cw_pregb model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 460 540 0 0 {name=lv_Cw_pregb sig_type=std_logic lab=VSS}
T {10 um} 500 503 0 0 0.15 0.15 {}
C {devices/ipin.sym} 500 240 0 0 {name=p3 lab=PCLK}
C {sg13g2_pr/cap_cpara.sym} 540 270 0 0 {name=Cw_PCLK model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 540 300 0 0 {name=lv_Cw_PCLK sig_type=std_logic lab=VSS}
T {10 um} 580 263 0 0 0.15 0.15 {}
C {devices/ipin.sym} 500 460 0 0 {name=p4 lab=DATA}
C {devices/ipin.sym} 500 680 0 0 {name=p6 lab=RSTN}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 440 0 0 {name=xspn VDD=VDDV VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 560 0 0 {name=xspp VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 960 440 0 0 {name=l4 sig_type=std_logic lab=pol}
C {sg13g2_pr/cap_cpara.sym} 960 470 0 0 {name=Cw_pol model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 960 500 0 0 {name=lv_Cw_pol sig_type=std_logic lab=VSS}
T {5 um} 1000 463 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 960 560 0 0 {name=l5 sig_type=std_logic lab=polb}
C {sg13g2_pr/cap_cpara.sym} 960 590 0 0 {name=Cw_polb model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 960 620 0 0 {name=lv_Cw_polb sig_type=std_logic lab=VSS}
T {5 um} 1000 583 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 470 0 0 {name=Cw_pn model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 1200 500 0 0 {name=lv_Cw_pn sig_type=std_logic lab=VSS}
T {80 um} 1240 463 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 440 0 1 {name=l6 sig_type=std_logic lab=pn}
C {sg13g2_pr/cap_cpara.sym} 1200 590 0 0 {name=Cw_pp model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 1200 620 0 0 {name=lv_Cw_pp sig_type=std_logic lab=VSS}
T {80 um} 1240 583 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 560 0 1 {name=l7 sig_type=std_logic lab=pp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 700 0 0 {name=xpbb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_wire.sym} 860 700 0 0 {name=l8 sig_type=std_logic lab=pbon}
C {sg13g2_pr/cap_cpara.sym} 860 730 0 0 {name=Cw_pbon model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 860 760 0 0 {name=lv_Cw_pbon sig_type=std_logic lab=VSS}
T {5 um} 900 723 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1060 700 0 0 {name=l9 sig_type=std_logic lab=pbonb}
C {sg13g2_pr/cap_cpara.sym} 1060 730 0 0 {name=Cw_pbonb model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 1060 760 0 0 {name=lv_Cw_pbonb sig_type=std_logic lab=VSS}
T {10 um} 1100 723 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l10 sig_type=std_logic lab=pbonb}
T {xgate: PRE reaches the fire gate and the POL flop's reset only while the chain} 0 800 0 0 0.25 0.25 {}
T {is idle (q0 and cd high), so PRE never cuts a pulse short (design review W5)} 0 825 0 0 0.25 0.25 {}
T {POL on the PCLK rise, reset while pregb is low;} 560 520 0 0 0.2 0.2 {}
T {settles 312 ps after the rise at tt} 560 540 0 0 0.2 0.2 {}
T {fire: chain starts on the PCLK rise} 640 310 0 0 0.2 0.2 {}
T {pn, pp: static NOT POL and POL, inv_4} 1060 600 0 0 0.2 0.2 {}
T {for 49 um of footer and PMOS a family} 1060 620 0 0 0.2 0.2 {}
T {pbon = nor2(RSTN, pregb): X's pre-bias on} 640 760 0 0 0.2 0.2 {}
T {only while RSTN is low (design review W5)} 640 780 0 0 0.2 0.2 {}
T {delay chain} 1220 0 0 0 0.5 0.5 {}
T {ten steps: rppd 0.5 x 1.8 um (1.1 kohm) into a 4 / 8.5 um inverter; 70-72 ps a step at tt} 1220 50 0 0 0.25 0.25 {}
T {four steps ahead of tap 0: POL settled 90 ps before slot 1 at tt} 1220 100 0 0 0.25 0.25 {}
T {last stage: dummy, loads tap 4 as the others; its output cd closes xgate} 1220 75 0 0 0.25 0.25 {}
C {devices/lab_wire.sym} 880 260 0 0 {name=l11 sig_type=std_logic lab=q0}
C {sg13g2_pr/cap_cpara.sym} 880 290 0 0 {name=Cw_q0 model=cparasitic C=0.45f spiceprefix=X}
C {devices/lab_pin.sym} 880 320 0 0 {name=lv_Cw_q0 sig_type=std_logic lab=VSS}
T {3 um} 920 283 0 0 0.15 0.15 {}
C {shaper_stage.sym} 1300 260 0 0 {name=Xs1 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 1260 210 0 0 {name=l12 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 1600 260 0 0 {name=Xs2 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 1560 210 0 0 {name=l14 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1560 310 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 1900 260 0 0 {name=Xs3 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 1860 210 0 0 {name=l16 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1860 310 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 2200 260 0 0 {name=Xs4 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l18 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2160 310 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 2500 260 0 0 {name=Xs5 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 2460 210 0 0 {name=l20 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2460 310 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 2800 260 0 0 {name=Xs6 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 2760 210 0 0 {name=l22 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2760 310 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 3100 260 0 0 {name=Xs7 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 3060 210 0 0 {name=l24 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3060 310 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 3400 260 0 0 {name=Xs8 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 3360 210 0 0 {name=l26 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3360 310 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 3700 260 0 0 {name=Xs9 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 3660 210 0 0 {name=l28 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3660 310 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {shaper_stage.sym} 4000 260 0 0 {name=Xs10 rl=1.8u wn=4u wp=8.5u}
C {devices/lab_pin.sym} 3960 210 0 0 {name=l30 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3960 310 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1410 260 0 0 {name=l32 sig_type=std_logic lab=q1}
C {sg13g2_pr/cap_cpara.sym} 1410 290 0 0 {name=Cw_q1 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1410 320 0 0 {name=lv_Cw_q1 sig_type=std_logic lab=VSS}
T {8 um} 1450 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 1710 260 0 0 {name=l33 sig_type=std_logic lab=q2}
C {sg13g2_pr/cap_cpara.sym} 1710 290 0 0 {name=Cw_q2 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 1710 320 0 0 {name=lv_Cw_q2 sig_type=std_logic lab=VSS}
T {8 um} 1750 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2010 260 0 0 {name=l34 sig_type=std_logic lab=q3}
C {sg13g2_pr/cap_cpara.sym} 2010 290 0 0 {name=Cw_q3 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2010 320 0 0 {name=lv_Cw_q3 sig_type=std_logic lab=VSS}
T {8 um} 2050 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2310 260 0 0 {name=l35 sig_type=std_logic lab=q4}
C {sg13g2_pr/cap_cpara.sym} 2310 290 0 0 {name=Cw_q4 model=cparasitic C=1.2f spiceprefix=X}
C {devices/lab_pin.sym} 2310 320 0 0 {name=lv_Cw_q4 sig_type=std_logic lab=VSS}
T {8 um} 2350 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2610 260 0 0 {name=l36 sig_type=std_logic lab=c0}
C {sg13g2_pr/cap_cpara.sym} 2610 290 0 0 {name=Cw_c0 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 2610 320 0 0 {name=lv_Cw_c0 sig_type=std_logic lab=VSS}
T {10 um} 2650 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 2910 260 0 0 {name=l37 sig_type=std_logic lab=c1}
C {sg13g2_pr/cap_cpara.sym} 2910 290 0 0 {name=Cw_c1 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 2910 320 0 0 {name=lv_Cw_c1 sig_type=std_logic lab=VSS}
T {10 um} 2950 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 3210 260 0 0 {name=l38 sig_type=std_logic lab=c2}
C {sg13g2_pr/cap_cpara.sym} 3210 290 0 0 {name=Cw_c2 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 3210 320 0 0 {name=lv_Cw_c2 sig_type=std_logic lab=VSS}
T {10 um} 3250 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 3510 260 0 0 {name=l39 sig_type=std_logic lab=c3}
C {sg13g2_pr/cap_cpara.sym} 3510 290 0 0 {name=Cw_c3 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 3510 320 0 0 {name=lv_Cw_c3 sig_type=std_logic lab=VSS}
T {10 um} 3550 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 3810 260 0 0 {name=l40 sig_type=std_logic lab=c4}
C {sg13g2_pr/cap_cpara.sym} 3810 290 0 0 {name=Cw_c4 model=cparasitic C=1.5f spiceprefix=X}
C {devices/lab_pin.sym} 3810 320 0 0 {name=lv_Cw_c4 sig_type=std_logic lab=VSS}
T {10 um} 3850 283 0 0 0.15 0.15 {}
C {devices/lab_wire.sym} 4110 260 0 0 {name=l41 sig_type=std_logic lab=cd}
C {sg13g2_pr/cap_cpara.sym} 4180 290 0 0 {name=Cw_cd model=cparasitic C=12f spiceprefix=X}
C {devices/lab_pin.sym} 4180 320 0 0 {name=lv_Cw_cd sig_type=std_logic lab=VSS}
T {80 um} 4220 283 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4180 260 0 1 {name=l42 sig_type=std_logic lab=cd}
T {taps: TP = NOT c, TN = NOT TP, TZ = NOT TN} 1420 560 0 0 0.3 0.3 {}
T {positive pulse: P1 P3 on tn, N2 N4 on tz} 1420 600 0 0 0.25 0.25 {}
T {negative pulse: N1 N3 on tn, P2 P4 on tp} 1420 625 0 0 0.25 0.25 {}
T {a P path has one inverter more than an N path,} 1420 650 0 0 0.25 0.25 {}
T {so its family is one inverter earlier} 1420 675 0 0 0.25 0.25 {}
T {T 6 / 11 um: light load on the chain} 1420 715 0 0 0.25 0.25 {}
T {U 11 / 20 um: two NAND inputs a tap} 1420 740 0 0 0.25 0.25 {}
T {V 4 / 7 um: one NAND input a tap} 1420 765 0 0 0.25 0.25 {}
C {shaper_tap.sym} 2800 1280 0 0 {name=Xt0 wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u ngvp=2}
C {devices/lab_pin.sym} 2760 1210 0 0 {name=l43 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2760 1350 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2920 1350 0 0 {name=Cw_tz0 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2920 1380 0 0 {name=lv_Cw_tz0 sig_type=std_logic lab=VSS}
T {20 um} 2960 1343 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2970 1320 0 1 {name=l45 sig_type=std_logic lab=tz0}
C {sg13g2_pr/cap_cpara.sym} 3000 1310 0 0 {name=Cw_tn0 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3000 1340 0 0 {name=lv_Cw_tn0 sig_type=std_logic lab=VSS}
T {20 um} 3040 1303 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3050 1280 0 1 {name=l46 sig_type=std_logic lab=tn0}
C {sg13g2_pr/cap_cpara.sym} 3080 1270 0 0 {name=Cw_tp0 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3080 1300 0 0 {name=lv_Cw_tp0 sig_type=std_logic lab=VSS}
T {20 um} 3120 1263 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3130 1240 0 1 {name=l47 sig_type=std_logic lab=tp0}
C {shaper_tap.sym} 3100 1100 0 0 {name=Xt1 wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u ngvp=2}
C {devices/lab_pin.sym} 3060 1030 0 0 {name=l48 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3060 1170 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3220 1170 0 0 {name=Cw_tz1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3220 1200 0 0 {name=lv_Cw_tz1 sig_type=std_logic lab=VSS}
T {20 um} 3260 1163 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3270 1140 0 1 {name=l50 sig_type=std_logic lab=tz1}
C {sg13g2_pr/cap_cpara.sym} 3300 1130 0 0 {name=Cw_tn1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3300 1160 0 0 {name=lv_Cw_tn1 sig_type=std_logic lab=VSS}
T {20 um} 3340 1123 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3350 1100 0 1 {name=l51 sig_type=std_logic lab=tn1}
C {sg13g2_pr/cap_cpara.sym} 3380 1090 0 0 {name=Cw_tp1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3380 1120 0 0 {name=lv_Cw_tp1 sig_type=std_logic lab=VSS}
T {20 um} 3420 1083 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3430 1060 0 1 {name=l52 sig_type=std_logic lab=tp1}
C {shaper_tap.sym} 3400 920 0 0 {name=Xt2 wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u ngvp=2}
C {devices/lab_pin.sym} 3360 850 0 0 {name=l53 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3360 990 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3520 990 0 0 {name=Cw_tz2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3520 1020 0 0 {name=lv_Cw_tz2 sig_type=std_logic lab=VSS}
T {20 um} 3560 983 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3570 960 0 1 {name=l55 sig_type=std_logic lab=tz2}
C {sg13g2_pr/cap_cpara.sym} 3600 950 0 0 {name=Cw_tn2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3600 980 0 0 {name=lv_Cw_tn2 sig_type=std_logic lab=VSS}
T {20 um} 3640 943 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3650 920 0 1 {name=l56 sig_type=std_logic lab=tn2}
C {sg13g2_pr/cap_cpara.sym} 3680 910 0 0 {name=Cw_tp2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3680 940 0 0 {name=lv_Cw_tp2 sig_type=std_logic lab=VSS}
T {20 um} 3720 903 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3730 880 0 1 {name=l57 sig_type=std_logic lab=tp2}
C {shaper_tap.sym} 3700 740 0 0 {name=Xt3 wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u ngvp=2}
C {devices/lab_pin.sym} 3660 670 0 0 {name=l58 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3660 810 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3820 810 0 0 {name=Cw_tz3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3820 840 0 0 {name=lv_Cw_tz3 sig_type=std_logic lab=VSS}
T {20 um} 3860 803 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3870 780 0 1 {name=l60 sig_type=std_logic lab=tz3}
C {sg13g2_pr/cap_cpara.sym} 3900 770 0 0 {name=Cw_tn3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3900 800 0 0 {name=lv_Cw_tn3 sig_type=std_logic lab=VSS}
T {20 um} 3940 763 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3950 740 0 1 {name=l61 sig_type=std_logic lab=tn3}
C {sg13g2_pr/cap_cpara.sym} 3980 730 0 0 {name=Cw_tp3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 3980 760 0 0 {name=lv_Cw_tp3 sig_type=std_logic lab=VSS}
T {20 um} 4020 723 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4030 700 0 1 {name=l62 sig_type=std_logic lab=tp3}
C {shaper_tap.sym} 4000 560 0 0 {name=Xt4 wtn=6.0u ngtn=2 wtp=11.0u ngtp=3 wun=11.0u ngun=3 wup=20.0u ngup=5 wvn=4.0u ngvn=1 wvp=7.0u ngvp=2}
C {devices/lab_pin.sym} 3960 490 0 0 {name=l63 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3960 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4120 630 0 0 {name=Cw_tz4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4120 660 0 0 {name=lv_Cw_tz4 sig_type=std_logic lab=VSS}
T {20 um} 4160 623 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4170 600 0 1 {name=l65 sig_type=std_logic lab=tz4}
C {sg13g2_pr/cap_cpara.sym} 4200 590 0 0 {name=Cw_tn4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4200 620 0 0 {name=lv_Cw_tn4 sig_type=std_logic lab=VSS}
T {20 um} 4240 583 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4250 560 0 1 {name=l66 sig_type=std_logic lab=tn4}
C {sg13g2_pr/cap_cpara.sym} 4280 550 0 0 {name=Cw_tp4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 4280 580 0 0 {name=lv_Cw_tp4 sig_type=std_logic lab=VSS}
T {20 um} 4320 543 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4330 520 0 1 {name=l67 sig_type=std_logic lab=tp4}
T {dummy NAND inputs: every tap net carries the same gate load} 2500 1420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1520 0 0 {name=MPXA00 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1470 0 1 {name=l68 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2540 1520 0 0 {name=l69 sig_type=std_logic lab=tp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1520 0 0 {name=MNXA00 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2760 1470 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 1520 0 0 {name=l71 sig_type=std_logic lab=tp0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 1520 0 0 {name=MPXB40 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 1470 0 1 {name=l72 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2900 1520 0 0 {name=l73 sig_type=std_logic lab=tn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1520 0 0 {name=MNXB40 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3120 1470 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3080 1520 0 0 {name=l75 sig_type=std_logic lab=tn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 1520 0 0 {name=MPXB41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3300 1470 0 1 {name=l76 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3260 1520 0 0 {name=l77 sig_type=std_logic lab=tn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 1520 0 0 {name=MNXB41 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1470 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3440 1520 0 0 {name=l79 sig_type=std_logic lab=tn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 1520 0 0 {name=MPXZ00 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 1470 0 1 {name=l80 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3620 1520 0 0 {name=l81 sig_type=std_logic lab=tz0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 1520 0 0 {name=MNXZ00 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3840 1470 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3800 1520 0 0 {name=l83 sig_type=std_logic lab=tz0}
T {window gates, pre-drivers and drivers, slot by slot} 0 1560 0 0 0.5 0.5 {}
T {window gate: NAND3 of the start tap (k-1), the end tap (k) and its family's enable (pp positive, pn negative)} 0 1610 0 0 0.25 0.25 {}
T {P path: window, skewed inverter, pre-driver; N path: window, pre-driver; turn-on through an rppd ramp} 0 1635 0 0 0.25 0.25 {}
T {skewed P pre-driver inverters (large PMOS) speed the P path's extra stage; driver currents: block bench, tt, run BS1} 0 1660 0 0 0.25 0.25 {}
T {turn-on legs 1.3x, slots 2-4's stacks and footers 1.15x: the drawn core's wiring (design notes, shaper layout 12)} 0 1683 0 0 0.2 0.2 {}
T {slot 1} 0 1700 0 0 0.4 0.4 {}
T {P1 10.2 um: 1.5 mA at tt} 0 1780 0 0 0.2 0.2 {}
T {N1 4.32 um: 1.6 mA at tt} 0 1802 0 0 0.2 0.2 {}
T {Xpp1, Xpn1: 2.35 / 3.1 um turn-on, 2-3 um ramps:} 0 1824 0 0 0.2 0.2 {}
T {the first lobe is the smallest of the pulse} 0 1846 0 0 0.2 0.2 {}
T {stacks 7 um in slot 1, 8.05 um in 2 and 4: each pre-driver's} 0 1868 0 0 0.2 0.2 {}
T {input within its window at ss, drawn core} 0 1890 0 0 0.2 0.2 {}
C {shaper_window.sym} 400 1740 0 0 {name=Xwp1 wn=7u ngn=2 wpa=2u wpb=8u wf=10u ngf=3}
C {devices/lab_pin.sym} 360 1680 0 0 {name=l84 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 1800 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1720 0 0 {name=l86 sig_type=std_logic lab=tn0}
C {devices/lab_pin.sym} 320 1740 0 0 {name=l87 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 320 1760 0 0 {name=l88 sig_type=std_logic lab=pp}
C {shaper_predrv_p.sym} 800 1740 0 0 {name=Xpp1 wni=1.8u ngni=1 wpi=3.6u ngpi=1 wn=2.35u ngn=1 wp=5u ngp=2 rw=1u rl=2.0u}
C {devices/lab_pin.sym} 760 1680 0 0 {name=l89 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 1800 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 1740 0 0 {name=l91 sig_type=std_logic lab=fp1}
C {sg13g2_pr/cap_cpara.sym} 560 1770 0 0 {name=Cw_fp1 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 1800 0 0 {name=lv_Cw_fp1 sig_type=std_logic lab=VSS}
T {5 um} 600 1763 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 1750 0 1 {name=l92 sig_type=std_logic lab=hp1}
C {devices/lab_wire.sym} 1000 1730 0 0 {name=l93 sig_type=std_logic lab=gp1}
C {sg13g2_pr/cap_cpara.sym} 1000 1760 0 0 {name=Cw_gp1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1790 0 0 {name=lv_Cw_gp1 sig_type=std_logic lab=VSS}
T {20 um} 1040 1753 0 0 0.15 0.15 {}
C {shaper_window.sym} 400 1940 0 0 {name=Xwn1 wn=7u ngn=2 wpa=2u wpb=8u wf=10u ngf=3}
C {devices/lab_pin.sym} 360 1880 0 0 {name=l94 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 2000 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1920 0 0 {name=l96 sig_type=std_logic lab=tn0}
C {devices/lab_pin.sym} 320 1940 0 0 {name=l97 sig_type=std_logic lab=tn1}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l98 sig_type=std_logic lab=pn}
C {shaper_predrv_n.sym} 800 1940 0 0 {name=Xpn1 wn=1.8u ngn=1 wp=3.1u ngp=1 rw=1u rl=3.0u}
C {devices/lab_pin.sym} 760 1880 0 0 {name=l99 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 2000 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 1940 0 0 {name=l101 sig_type=std_logic lab=fn1}
C {sg13g2_pr/cap_cpara.sym} 560 1970 0 0 {name=Cw_fn1 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 2000 0 0 {name=lv_Cw_fn1 sig_type=std_logic lab=VSS}
T {5 um} 600 1963 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 1950 0 1 {name=l102 sig_type=std_logic lab=hn1}
C {devices/lab_wire.sym} 1000 1930 0 0 {name=l103 sig_type=std_logic lab=gn1}
C {sg13g2_pr/cap_cpara.sym} 1000 1960 0 0 {name=Cw_gn1 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1990 0 0 {name=lv_Cw_gn1 sig_type=std_logic lab=VSS}
T {20 um} 1040 1953 0 0 0.15 0.15 {}
C {shaper_drivers.sym} 1200 1840 0 0 {name=Xd1 wp=10.2u ngp=3 wn=4.32u ngn=2}
C {devices/lab_pin.sym} 1160 1790 0 0 {name=l104 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1160 1890 0 0 {name=l105 sig_type=std_logic lab=VSS}
T {slot 2} 0 2120 0 0 0.4 0.4 {}
T {P2 27 um: 3.3 mA at tt} 0 2200 0 0 0.2 0.2 {}
T {N2 12.48 um: 3.9 mA at tt} 0 2222 0 0 0.2 0.2 {}
T {Xpn2 7.15 um PMOS:} 0 2244 0 0 0.2 0.2 {}
T {N2 opens as P1 closes} 0 2266 0 0 0.2 0.2 {}
C {shaper_window.sym} 400 2160 0 0 {name=Xwp2 wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3}
C {devices/lab_pin.sym} 360 2100 0 0 {name=l106 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 2220 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2140 0 0 {name=l108 sig_type=std_logic lab=tp1}
C {devices/lab_pin.sym} 320 2160 0 0 {name=l109 sig_type=std_logic lab=tp2}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l110 sig_type=std_logic lab=pn}
C {shaper_predrv_p.sym} 800 2160 0 0 {name=Xpp2 wni=2.8u ngni=1 wpi=7.2u ngpi=2 wn=5.45u ngn=2 wp=7u ngp=2 rw=1u rl=1.5u}
C {devices/lab_pin.sym} 760 2100 0 0 {name=l111 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 2220 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 2160 0 0 {name=l113 sig_type=std_logic lab=fp2}
C {sg13g2_pr/cap_cpara.sym} 560 2190 0 0 {name=Cw_fp2 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 2220 0 0 {name=lv_Cw_fp2 sig_type=std_logic lab=VSS}
T {5 um} 600 2183 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 2170 0 1 {name=l114 sig_type=std_logic lab=hp2}
C {devices/lab_wire.sym} 1000 2150 0 0 {name=l115 sig_type=std_logic lab=gp2}
C {sg13g2_pr/cap_cpara.sym} 1000 2180 0 0 {name=Cw_gp2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2210 0 0 {name=lv_Cw_gp2 sig_type=std_logic lab=VSS}
T {20 um} 1040 2173 0 0 0.15 0.15 {}
C {shaper_window.sym} 400 2360 0 0 {name=Xwn2 wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3}
C {devices/lab_pin.sym} 360 2300 0 0 {name=l116 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 2420 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l118 sig_type=std_logic lab=tz1}
C {devices/lab_pin.sym} 320 2360 0 0 {name=l119 sig_type=std_logic lab=tz2}
C {devices/lab_pin.sym} 320 2380 0 0 {name=l120 sig_type=std_logic lab=pp}
C {shaper_predrv_n.sym} 800 2360 0 0 {name=Xpn2 wn=4.6u ngn=2 wp=7.15u ngp=2 rw=1u rl=2.0u}
C {devices/lab_pin.sym} 760 2300 0 0 {name=l121 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 2420 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 2360 0 0 {name=l123 sig_type=std_logic lab=fn2}
C {sg13g2_pr/cap_cpara.sym} 560 2390 0 0 {name=Cw_fn2 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 2420 0 0 {name=lv_Cw_fn2 sig_type=std_logic lab=VSS}
T {5 um} 600 2383 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 2370 0 1 {name=l124 sig_type=std_logic lab=hn2}
C {devices/lab_wire.sym} 1000 2350 0 0 {name=l125 sig_type=std_logic lab=gn2}
C {sg13g2_pr/cap_cpara.sym} 1000 2380 0 0 {name=Cw_gn2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2410 0 0 {name=lv_Cw_gn2 sig_type=std_logic lab=VSS}
T {20 um} 1040 2373 0 0 0.15 0.15 {}
C {shaper_drivers.sym} 1200 2260 0 0 {name=Xd2 wp=27u ngp=7 wn=12.48u ngn=4}
C {devices/lab_pin.sym} 1160 2210 0 0 {name=l126 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1160 2310 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {slot 3} 0 2540 0 0 0.4 0.4 {}
T {P3 43.2 um: 5.1 mA at tt} 0 2620 0 0 0.2 0.2 {}
T {N3 19.2 um: 5.8 mA at tt} 0 2642 0 0 0.2 0.2 {}
T {stacks 11.25 um, end PMOS 10 um: largest drivers, P3 ends on time} 0 2664 0 0 0.2 0.2 {}
T {Xpp3: 11.7 um turn-on via 1.5 x 1 um} 0 2686 0 0 0.2 0.2 {}
T {rppd (200 ohm), 16 um turn-off} 0 2708 0 0 0.2 0.2 {}
T {Xpn3: 6.8 um turn-off; 7.8 um turn-on} 0 2730 0 0 0.2 0.2 {}
T {via 2.5 x 1.7 um rppd: N3 tracks P3} 0 2752 0 0 0.2 0.2 {}
T {over sf, fs and ss} 0 2774 0 0 0.2 0.2 {}
C {shaper_window.sym} 400 2580 0 0 {name=Xwp3 wn=11.25u ngn=3 wpa=2.5u wpb=10u wf=11.55u ngf=3}
C {devices/lab_pin.sym} 360 2520 0 0 {name=l128 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 2640 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2560 0 0 {name=l130 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 320 2580 0 0 {name=l131 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l132 sig_type=std_logic lab=pp}
C {shaper_predrv_p.sym} 800 2580 0 0 {name=Xpp3 wni=7u ngni=2 wpi=14u ngpi=4 wn=11.7u ngn=3 wp=16u ngp=4 rw=1.5u rl=1.0u}
C {devices/lab_pin.sym} 760 2520 0 0 {name=l133 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 2640 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 2580 0 0 {name=l135 sig_type=std_logic lab=fp3}
C {sg13g2_pr/cap_cpara.sym} 560 2610 0 0 {name=Cw_fp3 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 2640 0 0 {name=lv_Cw_fp3 sig_type=std_logic lab=VSS}
T {5 um} 600 2603 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 2590 0 1 {name=l136 sig_type=std_logic lab=hp3}
C {devices/lab_wire.sym} 1000 2570 0 0 {name=l137 sig_type=std_logic lab=gp3}
C {sg13g2_pr/cap_cpara.sym} 1000 2600 0 0 {name=Cw_gp3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2630 0 0 {name=lv_Cw_gp3 sig_type=std_logic lab=VSS}
T {20 um} 1040 2593 0 0 0.15 0.15 {}
C {shaper_window.sym} 400 2780 0 0 {name=Xwn3 wn=11.25u ngn=3 wpa=2.5u wpb=10u wf=11.55u ngf=3}
C {devices/lab_pin.sym} 360 2720 0 0 {name=l138 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 2840 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2760 0 0 {name=l140 sig_type=std_logic lab=tn2}
C {devices/lab_pin.sym} 320 2780 0 0 {name=l141 sig_type=std_logic lab=tn3}
C {devices/lab_pin.sym} 320 2800 0 0 {name=l142 sig_type=std_logic lab=pn}
C {shaper_predrv_n.sym} 800 2780 0 0 {name=Xpn3 wn=6.8u ngn=2 wp=7.8u ngp=2 rw=2.5u rl=1.7u}
C {devices/lab_pin.sym} 760 2720 0 0 {name=l143 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 2840 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 2780 0 0 {name=l145 sig_type=std_logic lab=fn3}
C {sg13g2_pr/cap_cpara.sym} 560 2810 0 0 {name=Cw_fn3 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 2840 0 0 {name=lv_Cw_fn3 sig_type=std_logic lab=VSS}
T {5 um} 600 2803 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 2790 0 1 {name=l146 sig_type=std_logic lab=hn3}
C {devices/lab_wire.sym} 1000 2770 0 0 {name=l147 sig_type=std_logic lab=gn3}
C {sg13g2_pr/cap_cpara.sym} 1000 2800 0 0 {name=Cw_gn3 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 2830 0 0 {name=lv_Cw_gn3 sig_type=std_logic lab=VSS}
T {20 um} 1040 2793 0 0 0.15 0.15 {}
C {shaper_drivers.sym} 1200 2680 0 0 {name=Xd3 wp=43.2u ngp=11 wn=19.2u ngn=5}
C {devices/lab_pin.sym} 1160 2630 0 0 {name=l148 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1160 2730 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {slot 4} 0 2960 0 0 0.4 0.4 {}
T {P4 27 um: 3.4 mA at tt} 0 3040 0 0 0.2 0.2 {}
T {N4 12.48 um: 3.9 mA at tt} 0 3062 0 0 0.2 0.2 {}
T {Xpp4 4.15 um: P4 opens} 0 3084 0 0 0.2 0.2 {}
T {after N3 closes} 0 3106 0 0 0.2 0.2 {}
T {Xpn4: 6.5 um PMOS, 1 x 1.8 um rppd:} 0 3128 0 0 0.2 0.2 {}
T {N4 opens as P3 closes} 0 3150 0 0 0.2 0.2 {}
C {shaper_window.sym} 400 3000 0 0 {name=Xwp4 wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3}
C {devices/lab_pin.sym} 360 2940 0 0 {name=l150 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 3060 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 2980 0 0 {name=l152 sig_type=std_logic lab=tp3}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l153 sig_type=std_logic lab=tp4}
C {devices/lab_pin.sym} 320 3020 0 0 {name=l154 sig_type=std_logic lab=pn}
C {shaper_predrv_p.sym} 800 3000 0 0 {name=Xpp4 wni=2.55u ngni=1 wpi=7.5u ngpi=2 wn=4.15u ngn=1 wp=7u ngp=2 rw=1u rl=1.5u}
C {devices/lab_pin.sym} 760 2940 0 0 {name=l155 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 3060 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 3000 0 0 {name=l157 sig_type=std_logic lab=fp4}
C {sg13g2_pr/cap_cpara.sym} 560 3030 0 0 {name=Cw_fp4 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 3060 0 0 {name=lv_Cw_fp4 sig_type=std_logic lab=VSS}
T {5 um} 600 3023 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 3010 0 1 {name=l158 sig_type=std_logic lab=hp4}
C {devices/lab_wire.sym} 1000 2990 0 0 {name=l159 sig_type=std_logic lab=gp4}
C {sg13g2_pr/cap_cpara.sym} 1000 3020 0 0 {name=Cw_gp4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 3050 0 0 {name=lv_Cw_gp4 sig_type=std_logic lab=VSS}
T {20 um} 1040 3013 0 0 0.15 0.15 {}
C {shaper_window.sym} 400 3200 0 0 {name=Xwn4 wn=8.05u ngn=2 wpa=2u wpb=8u wf=11.55u ngf=3}
C {devices/lab_pin.sym} 360 3140 0 0 {name=l160 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 360 3260 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 3180 0 0 {name=l162 sig_type=std_logic lab=tz3}
C {devices/lab_pin.sym} 320 3200 0 0 {name=l163 sig_type=std_logic lab=tz4}
C {devices/lab_pin.sym} 320 3220 0 0 {name=l164 sig_type=std_logic lab=pp}
C {shaper_predrv_n.sym} 800 3200 0 0 {name=Xpn4 wn=4.6u ngn=2 wp=6.5u ngp=2 rw=1u rl=1.8u}
C {devices/lab_pin.sym} 760 3140 0 0 {name=l165 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 760 3260 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 560 3200 0 0 {name=l167 sig_type=std_logic lab=fn4}
C {sg13g2_pr/cap_cpara.sym} 560 3230 0 0 {name=Cw_fn4 model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 560 3260 0 0 {name=lv_Cw_fn4 sig_type=std_logic lab=VSS}
T {5 um} 600 3223 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 890 3210 0 1 {name=l168 sig_type=std_logic lab=hn4}
C {devices/lab_wire.sym} 1000 3190 0 0 {name=l169 sig_type=std_logic lab=gn4}
C {sg13g2_pr/cap_cpara.sym} 1000 3220 0 0 {name=Cw_gn4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1000 3250 0 0 {name=lv_Cw_gn4 sig_type=std_logic lab=VSS}
T {20 um} 1040 3213 0 0 0.15 0.15 {}
C {shaper_drivers.sym} 1200 3100 0 0 {name=Xd4 wp=27u ngp=7 wn=12.48u ngn=4}
C {devices/lab_pin.sym} 1160 3050 0 0 {name=l170 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1160 3150 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1500 1840 0 0 {name=l172 sig_type=std_logic lab=X}
T {X bias and Cc} 1700 1880 0 0 0.5 0.5 {}
T {RXT, RXB: rppd 1 x 19 um (5 kohm each): VDDV/2, Thevenin 2.5 kohm, 120 uA} 1700 1930 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2060 0 0 {name=Cw_X model=cparasitic C=9f spiceprefix=X}
C {devices/lab_pin.sym} 1600 2090 0 0 {name=lv_Cw_X sig_type=std_logic lab=VSS}
T {60 um} 1640 2053 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 2000 0 0 {name=RXT w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 2060 0 0 {name=RXB w=1u l=19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 1950 0 1 {name=l173 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {RXST, RXSB with MPXS, MNXS: 1.5 kohm halves, on while pbon is high (RSTN low, pregb low); slow enough that X kicks ANT by under 30 mV} 1700 2250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2000 2420 0 0 {name=RXST w=1u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 2480 0 0 {name=RXSB w=1u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 2330 0 0 {name=MPXS l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 2570 0 0 {name=MNXS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 2000 2390 0 0 {name=l175 sig_type=std_logic lab=xst}
C {devices/lab_wire.sym} 2000 2510 0 0 {name=l176 sig_type=std_logic lab=xsb}
C {devices/lab_pin.sym} 2000 2280 0 1 {name=l177 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2000 2620 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 2330 0 0 {name=l179 sig_type=std_logic lab=pbonb}
C {devices/lab_pin.sym} 1960 2570 0 0 {name=l180 sig_type=std_logic lab=pbon}
T {8 um: pre-bias PMOS} 2100 2290 0 0 0.2 0.2 {}
T {CC: cmim 34 x 34 um, 1.7 pF, bottom plate on X} 1700 2700 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2840 0 0 {name=CC model=cap_cmim w=34u l=34u m=1 spiceprefix=X}
C {devices/iopin.sym} 2200 2770 0 0 {name=p7 lab=ANT}
T {WIN} 1700 3080 0 0 0.5 0.5 {}
T {the P3 pre-driver's pull-down node, inverted: high while P3 is driven, positive pulses only} 1700 3130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 3260 0 0 {name=MPW0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 3340 0 0 {name=MNW0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3300 0 0 {name=l181 sig_type=std_logic lab=hp3}
C {sg13g2_pr/cap_cpara.sym} 2000 3330 0 0 {name=Cw_WIN model=cparasitic C=0.75f spiceprefix=X}
C {devices/lab_pin.sym} 2000 3360 0 0 {name=lv_Cw_WIN sig_type=std_logic lab=VSS}
T {5 um} 2040 3323 0 0 0.15 0.15 {}
C {devices/opin.sym} 2100 3300 0 0 {name=p8 lab=WIN}
C {devices/lab_pin.sym} 1920 3210 0 1 {name=l182 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 1920 3390 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {1.5 / 3 um: 6 fF of pin} 1980 3360 0 0 0.2 0.2 {}
T {rises 40 ps before the main positive lobe's peak at tt} 1700 3155 0 0 0.25 0.25 {}
