v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peakdet: ANT tap, NMOS follower, WIN sampling switch onto Chold, DRST reset, PMOS follower to DET; biased only while TEST=1} 0 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -160 0 0 {name=p1 lab=VDDV}
C {devices/iopin.sym} 0 -140 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=ANT}
C {devices/ipin.sym} 0 -100 0 0 {name=p4 lab=TEST}
C {devices/ipin.sym} 0 -80 0 0 {name=p5 lab=DRST}
C {devices/ipin.sym} 0 -60 0 0 {name=p6 lab=WIN}
C {devices/opin.sym} 0 -40 0 0 {name=p7 lab=DET}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 100 0 0 {name=xtb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 100 0 0 {name=l0_A lab=TEST}
C {devices/lab_pin.sym} 340 100 0 0 {name=l0_Y lab=testb}
T {TEST inverted: bias header and off clamps} 380 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MPT l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l1_D lab=vt}
C {devices/lab_pin.sym} 980 100 0 0 {name=l1_G lab=testb}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l1_S lab=VDDV}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l1_B lab=VDDV}
T {bias header: all bias branches hang from vt, so TEST=0 leaves no path} 1080 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 100 0 0 {name=RA w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l2_P lab=vt}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l2_M lab=vb}
T {sets Ib ~ (VDDV - Vb)/RA} 1780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l3_D lab=vb}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l3_G lab=vb}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l3_S lab=r}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l3_B lab=VSS}
T {replica of MF at the same current density and source level: Vb = Vgs(Ib) + Ib*RS} 2480 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 320 0 0 {name=RS w=0.5u l=3.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 290 0 0 {name=l4_P lab=r}
C {devices/lab_pin.sym} 300 350 0 0 {name=l4_M lab=VSS}
T {follower output at rest = Ib*RS = (VDDV - Vb)*RS/RA: a ratio of two rhigh, free of Vt and of the resistor corner} 380 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 320 0 0 {name=RB w=0.5u l=13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l5_P lab=vt}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l5_M lab=nb}
T {sink reference current, about Ib} 1080 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l6_D lab=nb}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l6_G lab=nb}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l6_B lab=VSS}
T {diode of the sink mirror} 1780 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l7_D lab=nb}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l7_G lab=testb}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l7_S lab=VSS}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l7_B lab=VSS}
T {holds the sink off while TEST=0} 2480 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 540 0 0 {name=CT model=cap_cmim w=1.75u l=1.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 510 0 0 {name=l8_c0 lab=g}
C {devices/lab_pin.sym} 300 570 0 0 {name=l8_c1 lab=ANT}
T {tap: ~5 fF on ANT; bottom plate on ANT, so its plate parasitic loads ANT and not g} 380 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 540 0 0 {name=RG w=0.5u l=7.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l9_P lab=vb}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l9_M lab=g}
T {gate bias: 20 kohm with ~8 fF on g is a 1 GHz high-pass, below the band} 1080 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 540 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l10_D lab=VDDV}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l10_G lab=g}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l10_S lab=s}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l10_B lab=VSS}
T {follower: small, so g carries little beyond CT; near weak inversion, so the lobe's top dominates the current} 1780 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=MNS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l11_D lab=s}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l11_G lab=nb}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l11_S lab=sk}
C {devices/lab_pin.sym} 2420 540 0 0 {name=l11_B lab=VSS}
T {sink Ib ~20 uA; long, so it stays a current source with s near 0.17 V; narrow, to keep its junction off s (s shares its charge with Chold at each window)} 2480 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 760 0 0 {name=MWP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 790 0 0 {name=l12_D lab=winb}
C {devices/lab_pin.sym} 280 760 0 0 {name=l12_G lab=WIN}
C {devices/lab_pin.sym} 320 730 0 0 {name=l12_S lab=VDDV}
C {devices/lab_pin.sym} 320 760 0 0 {name=l12_B lab=VDDV}
T {skewed inverter, weak pull-up: winb rises (sink back on) only after MSW is fully off, so the sink never pulls Chold down} 380 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 760 0 0 {name=MWN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l13_D lab=winb}
C {devices/lab_pin.sym} 980 760 0 0 {name=l13_G lab=WIN}
C {devices/lab_pin.sym} 1020 790 0 0 {name=l13_S lab=VSS}
C {devices/lab_pin.sym} 1020 760 0 0 {name=l13_B lab=VSS}
T {strong pull-down: the sink stops as soon as the window opens} 1080 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 760 0 0 {name=MNG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l14_D lab=sk}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l14_G lab=winb}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l14_S lab=VSS}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l14_B lab=VSS}
T {sink gate: inside the window only the follower moves Chold, so the lobe's falling side does not pull Chold down; between windows the sink makes the follower track; on the sink's source side, so its gate edge does not kick s} 1780 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 760 0 0 {name=MSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l15_D lab=s}
C {devices/lab_pin.sym} 2380 760 0 0 {name=l15_G lab=WIN}
C {devices/lab_pin.sym} 2420 790 0 0 {name=l15_S lab=hold}
C {devices/lab_pin.sym} 2420 760 0 0 {name=l15_B lab=VSS}
T {sampling switch, closed by WIN on the main lobe: Chold charges only inside the window (R1); 0.5 um: its channel charge, dumped on Chold as WIN falls, costs more than its speed gains} 2480 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 980 0 0 {name=MSD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 950 0 0 {name=l16_D lab=hold}
C {devices/lab_pin.sym} 280 980 0 0 {name=l16_G lab=winb}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l16_S lab=hold}
C {devices/lab_pin.sym} 320 980 0 0 {name=l16_B lab=VSS}
T {dummy on winb (~half of MSW): takes back the channel charge MSW leaves on Chold when the window closes} 380 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 980 0 0 {name=CH model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l17_c0 lab=hold}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l17_c1 lab=VSS}
T {Chold ~40 fF: 8 windows settle it through MSW; droop ~0.33 mV/100 ns at tt (budget 0.3)} 1080 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 980 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l18_D lab=hold}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l18_G lab=DRST}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l18_S lab=rm}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l18_B lab=VSS}
T {DRST=1 resets Chold to r, the replica of the follower's rest level: the windows then only add the peak, and 8 settle it; two in series cut the off leakage} 1780 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 980 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 950 0 0 {name=l19_D lab=rm}
C {devices/lab_pin.sym} 2380 980 0 0 {name=l19_G lab=DRST}
C {devices/lab_pin.sym} 2420 1010 0 0 {name=l19_S lab=r}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l19_B lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MPF l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l20_D lab=VSS}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l20_G lab=hold}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l20_S lab=DET}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l20_B lab=DET}
T {PMOS follower, well on its source: DET = Vhold + Vsg, same sense as the peak} 380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPB l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l21_D lab=DET}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l21_G lab=pb}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l21_S lab=VDDV}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l21_B lab=VDDV}
T {buffer current source, ~2.5x the reference: DET settles in a few ns into 2 pF} 1080 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1200 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l22_D lab=pb}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l22_G lab=pb}
C {devices/lab_pin.sym} 1720 1170 0 0 {name=l22_S lab=VDDV}
C {devices/lab_pin.sym} 1720 1200 0 0 {name=l22_B lab=VDDV}
T {mirror diode} 1780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MNM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l23_D lab=pb}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l23_G lab=nb}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l23_S lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l23_B lab=VSS}
T {copies the sink reference into the PMOS mirror} 2480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1420 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1450 0 0 {name=l24_D lab=pb}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l24_G lab=TEST}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l24_S lab=VDDV}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l24_B lab=VDDV}
T {holds the buffer source off while TEST=0} 380 1465 0 0 0.2 0.2 {}
