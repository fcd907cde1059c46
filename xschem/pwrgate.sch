v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwrgate.sch   power gate, decap and power-good reset} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -140 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 0 -110 0 0 {name=p4 lab=VDDV}
C {devices/opin.sym} 0 -80 0 0 {name=p5 lab=RSTN}
T {header} 0 0 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 100 100 0 0 {name=xen VDD=VDD VSS=VSS prefix=sg13g2_}
N 60 100 40 100 {lab=EN}
C {devices/lab_pin.sym} 40 100 0 0 {name=l1 sig_type=std_logic lab=EN}
N 140 100 160 100 {lab=enb}
C {devices/lab_pin.sym} 160 100 0 1 {name=l2 sig_type=std_logic lab=enb}
T {always on; 0.3 kohm out} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RG w=1u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 70 400 50 {lab=enb}
C {devices/lab_pin.sym} 400 50 0 0 {name=l3 sig_type=std_logic lab=enb}
N 400 130 400 150 {lab=hg}
C {devices/lab_pin.sym} 400 150 0 0 {name=l4 sig_type=std_logic lab=hg}
T {2 kohm x 1.1 pF gate: VDDV 0.9 VDD in 2.3-3.7 ns} 430 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MH l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 130 820 150 {lab=VDDV}
C {devices/lab_pin.sym} 820 150 0 0 {name=l5 sig_type=std_logic lab=VDDV}
N 780 100 760 100 {lab=hg}
C {devices/lab_pin.sym} 760 100 0 0 {name=l6 sig_type=std_logic lab=hg}
N 820 70 820 50 {lab=VDD}
C {devices/lab_pin.sym} 820 50 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 820 100 840 100 {lab=VDD}
C {devices/lab_pin.sym} 840 100 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {L 0.2: 0.27 uA in sleep at ff_hot} 860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MDC l=2u w=700u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 70 1320 50 {lab=VSS}
C {devices/lab_pin.sym} 1320 50 0 0 {name=l9 sig_type=std_logic lab=VSS}
N 1280 100 1260 100 {lab=VDDV}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l10 sig_type=std_logic lab=VDDV}
N 1320 130 1320 150 {lab=VSS}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 1320 100 1340 100 {lab=VSS}
C {devices/lab_pin.sym} 1340 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {18 pF decap: 4 mA x 100 ps droops 4% at ss_hot} 1360 90 0 0 0.2 0.2 {}
T {RC delay} 0 300 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 100 400 0 0 {name=RD w=1u l=27.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 100 370 100 350 {lab=enb}
C {devices/lab_pin.sym} 100 350 0 0 {name=l13 sig_type=std_logic lab=enb}
N 100 430 100 450 {lab=dl}
C {devices/lab_pin.sym} 100 450 0 0 {name=l14 sig_type=std_logic lab=dl}
T {7.2 kohm x 0.5 pF: 2.3-4.1 ns, same rppd corner as RG} 130 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CD model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
N 400 370 400 350 {lab=dl}
C {devices/lab_pin.sym} 400 350 0 0 {name=l15 sig_type=std_logic lab=dl}
N 400 430 400 450 {lab=VSS}
C {devices/lab_pin.sym} 400 450 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {0.5 pF MIM: linear, so the delay is RD x CD} 430 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 430 820 450 {lab=dl}
C {devices/lab_pin.sym} 820 450 0 0 {name=l17 sig_type=std_logic lab=dl}
N 780 400 760 400 {lab=EN}
C {devices/lab_pin.sym} 760 400 0 0 {name=l18 sig_type=std_logic lab=EN}
N 820 370 820 350 {lab=VDD}
C {devices/lab_pin.sym} 820 350 0 0 {name=l19 sig_type=std_logic lab=VDD}
N 820 400 840 400 {lab=VDD}
C {devices/lab_pin.sym} 840 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {recharges dl in 0.2 ns when EN falls} 860 390 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1300 400 0 0 {name=xdl VDD=VDD VSS=VSS prefix=sg13g2_}
N 1260 400 1240 400 {lab=dl}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l21 sig_type=std_logic lab=dl}
N 1340 400 1360 400 {lab=dly}
C {devices/lab_pin.sym} 1360 400 0 1 {name=l22 sig_type=std_logic lab=dly}
T {dly high once the RC delay has run} 1260 450 0 0 0.2 0.2 {}
T {power good, on during wake only} 0 600 0 0 0.35 0.35 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 150 700 0 0 {name=xce VDD=VDD VSS=VSS prefix=sg13g2_}
N 90 680 70 680 {lab=enb}
C {devices/lab_pin.sym} 70 680 0 0 {name=l23 sig_type=std_logic lab=enb}
N 90 720 70 720 {lab=RSTN}
C {devices/lab_pin.sym} 70 720 0 0 {name=l24 sig_type=std_logic lab=RSTN}
N 210 700 230 700 {lab=cen}
C {devices/lab_pin.sym} 230 700 0 1 {name=l25 sig_type=std_logic lab=cen}
T {on from EN until RSTN: 4-10 uA awake after it} 110 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 150 900 0 0 {name=xcb VDD=VDD VSS=VSS prefix=sg13g2_}
N 110 900 90 900 {lab=cen}
C {devices/lab_pin.sym} 90 900 0 0 {name=l26 sig_type=std_logic lab=cen}
N 190 900 210 900 {lab=cenb}
C {devices/lab_pin.sym} 210 900 0 1 {name=l27 sig_type=std_logic lab=cenb}
T {cen inverted} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 700 0 0 {name=MDE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 470 730 470 750 {lab=rt}
C {devices/lab_pin.sym} 470 750 0 0 {name=l28 sig_type=std_logic lab=rt}
N 430 700 410 700 {lab=cenb}
C {devices/lab_pin.sym} 410 700 0 0 {name=l29 sig_type=std_logic lab=cenb}
N 470 670 470 650 {lab=VDD}
C {devices/lab_pin.sym} 470 650 0 0 {name=l30 sig_type=std_logic lab=VDD}
N 470 700 490 700 {lab=VDD}
C {devices/lab_pin.sym} 490 700 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {divider on only during wake} 510 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 700 0 0 {name=RT w=0.5u l=4.725u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 670 700 650 {lab=rt}
C {devices/lab_pin.sym} 700 650 0 0 {name=l32 sig_type=std_logic lab=rt}
N 700 730 700 750 {lab=ref}
C {devices/lab_pin.sym} 700 750 0 0 {name=l33 sig_type=std_logic lab=ref}
T {ref 0.59 VDD, 36 uA during wake only} 730 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 700 900 0 0 {name=RB w=0.5u l=7.275u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 700 870 700 850 {lab=ref}
C {devices/lab_pin.sym} 700 850 0 0 {name=l34 sig_type=std_logic lab=ref}
N 700 930 700 950 {lab=VSS}
C {devices/lab_pin.sym} 700 950 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {same total length as RVT + RVB} 730 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1150 0 0 {name=CT model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
N 700 1120 700 1100 {lab=rt}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l36 sig_type=std_logic lab=rt}
N 700 1180 700 1200 {lab=ref}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l37 sig_type=std_logic lab=ref}
T {14 fF: ref leads vs at enable; pg stays below 0.4 V after a short sleep} 730 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 950 700 0 0 {name=RVT w=0.5u l=4.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 950 670 950 650 {lab=VDDV}
C {devices/lab_pin.sym} 950 650 0 0 {name=l38 sig_type=std_logic lab=VDDV}
N 950 730 950 750 {lab=vs}
C {devices/lab_pin.sym} 950 750 0 0 {name=l39 sig_type=std_logic lab=vs}
T {vs 0.62 VDDV; short, so vs lags VDDV by under 0.1 ns} 980 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 950 900 0 0 {name=RVB w=0.5u l=7.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 950 870 950 850 {lab=vs}
C {devices/lab_pin.sym} 950 850 0 0 {name=l40 sig_type=std_logic lab=vs}
N 950 930 950 950 {lab=vsb}
C {devices/lab_pin.sym} 950 950 0 0 {name=l41 sig_type=std_logic lab=vsb}
T {VDDV at 93-97% of VDD when pg fires} 980 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1150 0 0 {name=MVS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 970 1120 970 1100 {lab=vsb}
C {devices/lab_pin.sym} 970 1100 0 0 {name=l42 sig_type=std_logic lab=vsb}
N 930 1150 910 1150 {lab=cen}
C {devices/lab_pin.sym} 910 1150 0 0 {name=l43 sig_type=std_logic lab=cen}
N 970 1180 970 1200 {lab=VSS}
C {devices/lab_pin.sym} 970 1200 0 0 {name=l44 sig_type=std_logic lab=VSS}
N 970 1150 990 1150 {lab=VSS}
C {devices/lab_pin.sym} 990 1150 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {small beside the 33 kohm string} 1010 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MC1 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 670 1320 650 {lab=o1}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l46 sig_type=std_logic lab=o1}
N 1280 700 1260 700 {lab=ref}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l47 sig_type=std_logic lab=ref}
N 1320 730 1320 750 {lab=ct}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l48 sig_type=std_logic lab=ct}
N 1320 700 1340 700 {lab=VSS}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {pair at 0.6-0.8 V input} 1360 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MC2 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 670 1620 650 {lab=pgn}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l50 sig_type=std_logic lab=pgn}
N 1580 700 1560 700 {lab=vs}
C {devices/lab_pin.sym} 1560 700 0 0 {name=l51 sig_type=std_logic lab=vs}
N 1620 730 1620 750 {lab=ct}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l52 sig_type=std_logic lab=ct}
N 1620 700 1640 700 {lab=VSS}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {pgn falls when vs passes ref} 1660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MC3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 1030 1320 1050 {lab=o1}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l54 sig_type=std_logic lab=o1}
N 1280 1000 1260 1000 {lab=o1}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l55 sig_type=std_logic lab=o1}
N 1320 970 1320 950 {lab=VDD}
C {devices/lab_pin.sym} 1320 950 0 0 {name=l56 sig_type=std_logic lab=VDD}
N 1320 1000 1340 1000 {lab=VDD}
C {devices/lab_pin.sym} 1340 1000 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {mirror load} 1360 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MC4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1030 1620 1050 {lab=pgn}
C {devices/lab_pin.sym} 1620 1050 0 0 {name=l58 sig_type=std_logic lab=pgn}
N 1580 1000 1560 1000 {lab=o1}
C {devices/lab_pin.sym} 1560 1000 0 0 {name=l59 sig_type=std_logic lab=o1}
N 1620 970 1620 950 {lab=VDD}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l60 sig_type=std_logic lab=VDD}
N 1620 1000 1640 1000 {lab=VDD}
C {devices/lab_pin.sym} 1640 1000 0 1 {name=l61 sig_type=std_logic lab=VDD}
T {mirror load} 1660 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1300 0 0 {name=MCT l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 1270 1320 1250 {lab=ct}
C {devices/lab_pin.sym} 1320 1250 0 0 {name=l62 sig_type=std_logic lab=ct}
N 1280 1300 1260 1300 {lab=cen}
C {devices/lab_pin.sym} 1260 1300 0 0 {name=l63 sig_type=std_logic lab=cen}
N 1320 1330 1320 1350 {lab=VSS}
C {devices/lab_pin.sym} 1320 1350 0 0 {name=l64 sig_type=std_logic lab=VSS}
N 1320 1300 1340 1300 {lab=VSS}
C {devices/lab_pin.sym} 1340 1300 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {tail, on during wake only} 1360 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MCP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1620 1330 1620 1350 {lab=pgn}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l66 sig_type=std_logic lab=pgn}
N 1580 1300 1560 1300 {lab=cen}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l67 sig_type=std_logic lab=cen}
N 1620 1270 1620 1250 {lab=VDD}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l68 sig_type=std_logic lab=VDD}
N 1620 1300 1640 1300 {lab=VDD}
C {devices/lab_pin.sym} 1640 1300 0 1 {name=l69 sig_type=std_logic lab=VDD}
T {pgn high while the comparator is off} 1660 1290 0 0 0.2 0.2 {}
T {RSTN} 0 1500 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1600 0 0 {name=MGP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 120 1630 120 1650 {lab=pg}
C {devices/lab_pin.sym} 120 1650 0 0 {name=l70 sig_type=std_logic lab=pg}
N 80 1600 60 1600 {lab=pgn}
C {devices/lab_pin.sym} 60 1600 0 0 {name=l71 sig_type=std_logic lab=pgn}
N 120 1570 120 1550 {lab=VDD}
C {devices/lab_pin.sym} 120 1550 0 0 {name=l72 sig_type=std_logic lab=VDD}
N 120 1600 140 1600 {lab=VDD}
C {devices/lab_pin.sym} 140 1600 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {skewed high, so pg rises early} 160 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1800 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 1770 120 1750 {lab=pg}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l74 sig_type=std_logic lab=pg}
N 80 1800 60 1800 {lab=pgn}
C {devices/lab_pin.sym} 60 1800 0 0 {name=l75 sig_type=std_logic lab=pgn}
N 120 1830 120 1850 {lab=VSS}
C {devices/lab_pin.sym} 120 1850 0 0 {name=l76 sig_type=std_logic lab=VSS}
N 120 1800 140 1800 {lab=VSS}
C {devices/lab_pin.sym} 140 1800 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {on pgn's slow fall} 160 1790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 600 1700 0 0 {name=xlt VDD=VDD VSS=VSS prefix=sg13g2_}
N 520 1660 500 1660 {lab=pg}
C {devices/lab_pin.sym} 500 1660 0 0 {name=l78 sig_type=std_logic lab=pg}
N 520 1700 500 1700 {lab=RSTN}
C {devices/lab_pin.sym} 500 1700 0 0 {name=l79 sig_type=std_logic lab=RSTN}
N 520 1740 500 1740 {lab=dly}
C {devices/lab_pin.sym} 500 1740 0 0 {name=l80 sig_type=std_logic lab=dly}
N 680 1700 700 1700 {lab=rsb}
C {devices/lab_pin.sym} 700 1700 0 1 {name=l81 sig_type=std_logic lab=rsb}
T {latch: RSTN holds until EN falls, so VDDV dips and the comparator turning off do not reset} 560 1750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1100 1700 0 0 {name=xrs VDD=VDD VSS=VSS prefix=sg13g2_}
N 1040 1680 1020 1680 {lab=rsb}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l82 sig_type=std_logic lab=rsb}
N 1040 1720 1020 1720 {lab=enb}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l83 sig_type=std_logic lab=enb}
N 1160 1700 1180 1700 {lab=RSTN}
C {devices/lab_pin.sym} 1180 1700 0 1 {name=l84 sig_type=std_logic lab=RSTN}
T {RSTN = EN and dly and power good; falls 0.05-0.27 ns after EN} 1060 1750 0 0 0.2 0.2 {}
