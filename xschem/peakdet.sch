v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peakdet.sch   ANT peak detector, test mode only} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -230 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 -200 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -170 0 0 {name=p3 lab=ANT}
C {devices/ipin.sym} 0 -140 0 0 {name=p4 lab=TEST}
C {devices/ipin.sym} 0 -110 0 0 {name=p5 lab=DRST}
C {devices/ipin.sym} 0 -80 0 0 {name=p6 lab=WIN}
C {devices/opin.sym} 0 -50 0 0 {name=p7 lab=DET}
T {bias, on only while TEST = 1} 0 0 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 100 0 0 {name=xtb VDD=VDDV VSS=VSS prefix=sg13g2_}
N 60 100 40 100 {lab=TEST}
C {devices/lab_pin.sym} 40 100 0 0 {name=l1 sig_type=std_logic lab=TEST}
N 140 100 160 100 {lab=testb}
C {devices/lab_pin.sym} 160 100 0 1 {name=l2 sig_type=std_logic lab=testb}
T {TEST inverted} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MPT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 130 420 150 {lab=vt}
C {devices/lab_pin.sym} 420 150 0 0 {name=l3 sig_type=std_logic lab=vt}
N 380 100 360 100 {lab=testb}
C {devices/lab_pin.sym} 360 100 0 0 {name=l4 sig_type=std_logic lab=testb}
N 420 70 420 50 {lab=VDDV}
C {devices/lab_pin.sym} 420 50 0 0 {name=l5 sig_type=std_logic lab=VDDV}
N 420 100 440 100 {lab=VDDV}
C {devices/lab_pin.sym} 440 100 0 1 {name=l6 sig_type=std_logic lab=VDDV}
T {bias header: 0.03 uA with TEST = 0} 460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=RA w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 800 70 800 50 {lab=vt}
C {devices/lab_pin.sym} 800 50 0 0 {name=l7 sig_type=std_logic lab=vt}
N 800 130 800 150 {lab=vb}
C {devices/lab_pin.sym} 800 150 0 0 {name=l8 sig_type=std_logic lab=vb}
T {replica 13 uA at tt} 830 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 70 1120 50 {lab=vb}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l9 sig_type=std_logic lab=vb}
N 1080 100 1060 100 {lab=vb}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l10 sig_type=std_logic lab=vb}
N 1120 130 1120 150 {lab=r}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l11 sig_type=std_logic lab=r}
N 1120 100 1140 100 {lab=VSS}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {replica of MF: r is its rest level} 1160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 300 0 0 {name=RS w=0.5u l=3.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1100 270 1100 250 {lab=r}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l13 sig_type=std_logic lab=r}
N 1100 330 1100 350 {lab=VSS}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {r 0.15-0.17 V, a ratio of two rhigh} 1130 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1400 100 0 0 {name=RB w=0.5u l=13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 1400 70 1400 50 {lab=vt}
C {devices/lab_pin.sym} 1400 50 0 0 {name=l15 sig_type=std_logic lab=vt}
N 1400 130 1400 150 {lab=nb}
C {devices/lab_pin.sym} 1400 150 0 0 {name=l16 sig_type=std_logic lab=nb}
T {reference 16 uA at tt} 1430 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1720 70 1720 50 {lab=nb}
C {devices/lab_pin.sym} 1720 50 0 0 {name=l17 sig_type=std_logic lab=nb}
N 1680 100 1660 100 {lab=nb}
C {devices/lab_pin.sym} 1660 100 0 0 {name=l18 sig_type=std_logic lab=nb}
N 1720 130 1720 150 {lab=VSS}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l19 sig_type=std_logic lab=VSS}
N 1720 100 1740 100 {lab=VSS}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {mirror diode} 1760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 70 2020 50 {lab=nb}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l21 sig_type=std_logic lab=nb}
N 1980 100 1960 100 {lab=testb}
C {devices/lab_pin.sym} 1960 100 0 0 {name=l22 sig_type=std_logic lab=testb}
N 2020 130 2020 150 {lab=VSS}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l23 sig_type=std_logic lab=VSS}
N 2020 100 2040 100 {lab=VSS}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {mirrors off while TEST = 0} 2060 90 0 0 0.2 0.2 {}
T {tap and follower} 0 500 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=CT model=cap_cmim w=1.75u l=1.75u m=1 spiceprefix=X}
N 100 570 100 550 {lab=g}
C {devices/lab_pin.sym} 100 550 0 0 {name=l25 sig_type=std_logic lab=g}
N 100 630 100 650 {lab=ANT}
C {devices/lab_pin.sym} 100 650 0 0 {name=l26 sig_type=std_logic lab=ANT}
T {4.9 fF on ANT (budget 5 fF)} 130 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=RG w=0.5u l=7.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 570 400 550 {lab=vb}
C {devices/lab_pin.sym} 400 550 0 0 {name=l27 sig_type=std_logic lab=vb}
N 400 630 400 650 {lab=g}
C {devices/lab_pin.sym} 400 650 0 0 {name=l28 sig_type=std_logic lab=g}
T {20 kohm x 8 fF: 1 GHz high-pass} 430 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 570 820 550 {lab=VDDV}
C {devices/lab_pin.sym} 820 550 0 0 {name=l29 sig_type=std_logic lab=VDDV}
N 780 600 760 600 {lab=g}
C {devices/lab_pin.sym} 760 600 0 0 {name=l30 sig_type=std_logic lab=g}
N 820 630 820 650 {lab=s}
C {devices/lab_pin.sym} 820 650 0 0 {name=l31 sig_type=std_logic lab=s}
N 820 600 840 600 {lab=VSS}
C {devices/lab_pin.sym} 840 600 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {follower: g 0.65 x ANT at 5.75 GHz} 860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MNS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 570 1120 550 {lab=s}
C {devices/lab_pin.sym} 1120 550 0 0 {name=l33 sig_type=std_logic lab=s}
N 1080 600 1060 600 {lab=nb}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l34 sig_type=std_logic lab=nb}
N 1120 630 1120 650 {lab=VSS}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 1120 600 1140 600 {lab=VSS}
C {devices/lab_pin.sym} 1140 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {sink 13 uA: s tracks both ways} 1160 590 0 0 0.2 0.2 {}
T {sample, hold and reset} 0 900 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 970 120 950 {lab=s}
C {devices/lab_pin.sym} 120 950 0 0 {name=l37 sig_type=std_logic lab=s}
N 80 1000 60 1000 {lab=WIN}
C {devices/lab_pin.sym} 60 1000 0 0 {name=l38 sig_type=std_logic lab=WIN}
N 120 1030 120 1050 {lab=hold}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l39 sig_type=std_logic lab=hold}
N 120 1000 140 1000 {lab=VSS}
C {devices/lab_pin.sym} 140 1000 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {closed by WIN on the main lobe} 160 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CH model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 400 970 400 950 {lab=hold}
C {devices/lab_pin.sym} 400 950 0 0 {name=l41 sig_type=std_logic lab=hold}
N 400 1030 400 1050 {lab=VSS}
C {devices/lab_pin.sym} 400 1050 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {14 fF + 10 fF of MP1: 8 windows settle} 430 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 970 820 950 {lab=hold}
C {devices/lab_pin.sym} 820 950 0 0 {name=l43 sig_type=std_logic lab=hold}
N 780 1000 760 1000 {lab=DRST}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l44 sig_type=std_logic lab=DRST}
N 820 1030 820 1050 {lab=rm}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l45 sig_type=std_logic lab=rm}
N 820 1000 840 1000 {lab=VSS}
C {devices/lab_pin.sym} 840 1000 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {reset to r in 2.5 ns of DRST} 860 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 970 1120 950 {lab=rm}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l47 sig_type=std_logic lab=rm}
N 1080 1000 1060 1000 {lab=DRST}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l48 sig_type=std_logic lab=DRST}
N 1120 1030 1120 1050 {lab=r}
C {devices/lab_pin.sym} 1120 1050 0 0 {name=l49 sig_type=std_logic lab=r}
N 1120 1000 1140 1000 {lab=VSS}
C {devices/lab_pin.sym} 1140 1000 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {T-switch, second half} 1160 990 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 1000 0 0 {name=xdb VDD=VDDV VSS=VSS prefix=sg13g2_}
N 1460 1000 1440 1000 {lab=DRST}
C {devices/lab_pin.sym} 1440 1000 0 0 {name=l51 sig_type=std_logic lab=DRST}
N 1540 1000 1560 1000 {lab=drstb}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l52 sig_type=std_logic lab=drstb}
T {DRST inverted} 1460 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MRT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 970 1820 950 {lab=rm}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l53 sig_type=std_logic lab=rm}
N 1780 1000 1760 1000 {lab=drstb}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l54 sig_type=std_logic lab=drstb}
N 1820 1030 1820 1050 {lab=s}
C {devices/lab_pin.sym} 1820 1050 0 0 {name=l55 sig_type=std_logic lab=s}
N 1820 1000 1840 1000 {lab=VSS}
C {devices/lab_pin.sym} 1840 1000 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {holds rm at s: droop 0.02 mV / 100 ns} 1860 990 0 0 0.2 0.2 {}
T {gain stage and DET follower} 0 1300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1400 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1430 120 1450 {lab=cs}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l57 sig_type=std_logic lab=cs}
N 80 1400 60 1400 {lab=pb}
C {devices/lab_pin.sym} 60 1400 0 0 {name=l58 sig_type=std_logic lab=pb}
N 120 1370 120 1350 {lab=VDDV}
C {devices/lab_pin.sym} 120 1350 0 0 {name=l59 sig_type=std_logic lab=VDDV}
N 120 1400 140 1400 {lab=VDDV}
C {devices/lab_pin.sym} 140 1400 0 1 {name=l60 sig_type=std_logic lab=VDDV}
T {tail 16 uA} 160 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MP1 l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 1430 420 1450 {lab=d1}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l61 sig_type=std_logic lab=d1}
N 380 1400 360 1400 {lab=hold}
C {devices/lab_pin.sym} 360 1400 0 0 {name=l62 sig_type=std_logic lab=hold}
N 420 1370 420 1350 {lab=cs}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l63 sig_type=std_logic lab=cs}
N 420 1400 440 1400 {lab=VDDV}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l64 sig_type=std_logic lab=VDDV}
T {W/L 50: near weak inversion} 460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1400 0 0 {name=MP2 l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 1430 720 1450 {lab=d2}
C {devices/lab_pin.sym} 720 1450 0 0 {name=l65 sig_type=std_logic lab=d2}
N 680 1400 660 1400 {lab=r}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l66 sig_type=std_logic lab=r}
N 720 1370 720 1350 {lab=cs}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l67 sig_type=std_logic lab=cs}
N 720 1400 740 1400 {lab=VDDV}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l68 sig_type=std_logic lab=VDDV}
T {reference side: d2 rises with hold} 760 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1700 0 0 {name=R1 w=0.5u l=9.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 400 1670 400 1650 {lab=d1}
C {devices/lab_pin.sym} 400 1650 0 0 {name=l69 sig_type=std_logic lab=d1}
N 400 1730 400 1750 {lab=VSS}
C {devices/lab_pin.sym} 400 1750 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {26 kohm} 430 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 1700 0 0 {name=R2 w=0.5u l=9.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 1670 700 1650 {lab=d2}
C {devices/lab_pin.sym} 700 1650 0 0 {name=l71 sig_type=std_logic lab=d2}
N 700 1730 700 1750 {lab=VSS}
C {devices/lab_pin.sym} 700 1750 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {26 kohm: 3.4 mV steps at x_ss_bcs} 730 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPF l=0.13u w=30u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1020 1430 1020 1450 {lab=VSS}
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l73 sig_type=std_logic lab=VSS}
N 980 1400 960 1400 {lab=d2}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l74 sig_type=std_logic lab=d2}
N 1020 1370 1020 1350 {lab=DET}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l75 sig_type=std_logic lab=DET}
N 1020 1400 1040 1400 {lab=DET}
C {devices/lab_pin.sym} 1040 1400 0 1 {name=l76 sig_type=std_logic lab=DET}
T {wide, low Vsg: DET 0.88 V at x_ff_wcs} 1060 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=MPB l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1430 1320 1450 {lab=DET}
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l77 sig_type=std_logic lab=DET}
N 1280 1400 1260 1400 {lab=pb}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l78 sig_type=std_logic lab=pb}
N 1320 1370 1320 1350 {lab=VDDV}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l79 sig_type=std_logic lab=VDDV}
N 1320 1400 1340 1400 {lab=VDDV}
C {devices/lab_pin.sym} 1340 1400 0 1 {name=l80 sig_type=std_logic lab=VDDV}
T {48 uA: settles 2 pF in a few ns} 1360 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1430 1620 1450 {lab=pb}
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l81 sig_type=std_logic lab=pb}
N 1580 1400 1560 1400 {lab=pb}
C {devices/lab_pin.sym} 1560 1400 0 0 {name=l82 sig_type=std_logic lab=pb}
N 1620 1370 1620 1350 {lab=VDDV}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l83 sig_type=std_logic lab=VDDV}
N 1620 1400 1640 1400 {lab=VDDV}
C {devices/lab_pin.sym} 1640 1400 0 1 {name=l84 sig_type=std_logic lab=VDDV}
T {mirror diode} 1660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1700 0 0 {name=MNM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 1670 1620 1650 {lab=pb}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l85 sig_type=std_logic lab=pb}
N 1580 1700 1560 1700 {lab=nb}
C {devices/lab_pin.sym} 1560 1700 0 0 {name=l86 sig_type=std_logic lab=nb}
N 1620 1730 1620 1750 {lab=VSS}
C {devices/lab_pin.sym} 1620 1750 0 0 {name=l87 sig_type=std_logic lab=VSS}
N 1620 1700 1640 1700 {lab=VSS}
C {devices/lab_pin.sym} 1640 1700 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {copies the reference} 1660 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1400 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 1430 1920 1450 {lab=pb}
C {devices/lab_pin.sym} 1920 1450 0 0 {name=l89 sig_type=std_logic lab=pb}
N 1880 1400 1860 1400 {lab=TEST}
C {devices/lab_pin.sym} 1860 1400 0 0 {name=l90 sig_type=std_logic lab=TEST}
N 1920 1370 1920 1350 {lab=VDDV}
C {devices/lab_pin.sym} 1920 1350 0 0 {name=l91 sig_type=std_logic lab=VDDV}
N 1920 1400 1940 1400 {lab=VDDV}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l92 sig_type=std_logic lab=VDDV}
T {tail and buffer off while TEST = 0} 1960 1390 0 0 0.2 0.2 {}
