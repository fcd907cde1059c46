v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peakdet: ANT tap, NMOS follower, WIN sampling switch onto Chold, T-switch DRST reset, PMOS pair gain stage, PMOS follower to DET; biased only while TEST=1} 0 -260 0 0 0.4 0.4 {}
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
T {bias header: every bias branch hangs from vt, so TEST=0 leaves no path} 1080 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 100 0 0 {name=RA w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l2_P lab=vt}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l2_M lab=vb}
T {sets the replica current ~ (VDDV - Vb)/RA, ~16 uA} 1780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l3_D lab=vb}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l3_G lab=vb}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l3_S lab=r}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l3_B lab=VSS}
T {replica of MF: Vb = Vgs + Ib*RS; r is the follower's rest level and the reference of the gain stage} 2480 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 320 0 0 {name=RS w=0.5u l=3.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 290 0 0 {name=l4_P lab=r}
C {devices/lab_pin.sym} 300 350 0 0 {name=l4_M lab=VSS}
T {r = Ib*RS = (VDDV - Vb)*RS/RA ~ 0.13-0.17 V: a ratio of two rhigh} 380 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 320 0 0 {name=RB w=0.5u l=13u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 290 0 0 {name=l5_P lab=vt}
C {devices/lab_pin.sym} 1000 350 0 0 {name=l5_M lab=nb}
T {reference current, ~20 uA at tt} 1080 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=MND l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 290 0 0 {name=l6_D lab=nb}
C {devices/lab_pin.sym} 1680 320 0 0 {name=l6_G lab=nb}
C {devices/lab_pin.sym} 1720 350 0 0 {name=l6_S lab=VSS}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l6_B lab=VSS}
T {diode of the NMOS mirrors (sink, PMOS mirror)} 1780 365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l7_D lab=nb}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l7_G lab=testb}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l7_S lab=VSS}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l7_B lab=VSS}
T {holds every mirror off while TEST=0} 2480 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 540 0 0 {name=CT model=cap_cmim w=1.75u l=1.75u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 510 0 0 {name=l8_c0 lab=g}
C {devices/lab_pin.sym} 300 570 0 0 {name=l8_c1 lab=ANT}
T {tap: ~4.9 fF on ANT (budget 5 fF); bottom plate on ANT, so its plate parasitic loads ANT and not g} 380 585 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 540 0 0 {name=RG w=0.5u l=7.4u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 510 0 0 {name=l9_P lab=vb}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l9_M lab=g}
T {gate bias: ~20 kohm with ~8 fF on g, a 1 GHz high-pass, below the band} 1080 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 540 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l10_D lab=VDDV}
C {devices/lab_pin.sym} 1680 540 0 0 {name=l10_G lab=g}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l10_S lab=s}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l10_B lab=VSS}
T {follower: small, so g carries little beyond CT} 1780 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 540 0 0 {name=MNS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l11_D lab=s}
C {devices/lab_pin.sym} 2380 540 0 0 {name=l11_G lab=nb}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l11_S lab=VSS}
C {devices/lab_pin.sym} 2420 540 0 0 {name=l11_B lab=VSS}
T {sink ~20 uA, on all the time TEST=1: the follower tracks the lobe both ways, so the sample is linear in the amplitude and s is back at rest within ~1 ns (no memory between 2.5 ns pulses)} 2480 585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=MSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 0 {name=l12_D lab=s}
C {devices/lab_pin.sym} 280 760 0 0 {name=l12_G lab=WIN}
C {devices/lab_pin.sym} 320 790 0 0 {name=l12_S lab=hold}
C {devices/lab_pin.sym} 320 760 0 0 {name=l12_B lab=VSS}
T {sampling switch, closed by WIN on the main lobe: Chold moves only inside the window (R1), ~1/4 of the way per window, so 8 windows average the lobe} 380 805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 760 0 0 {name=CH model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l13_c0 lab=hold}
C {devices/lab_pin.sym} 1000 790 0 0 {name=l13_c1 lab=VSS}
T {Chold ~14 fF MIM plus ~10 fF of MP1's gate: small, so 8 windows settle; the T-switch reset keeps the droop near zero} 1080 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 760 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 730 0 0 {name=l14_D lab=hold}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l14_G lab=DRST}
C {devices/lab_pin.sym} 1720 790 0 0 {name=l14_S lab=rm}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l14_B lab=VSS}
T {DRST=1 resets Chold to r, the replica of the follower's rest level (0.5 um: 2.5 ns of DRST settles it)} 1780 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 760 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 730 0 0 {name=l15_D lab=rm}
C {devices/lab_pin.sym} 2380 760 0 0 {name=l15_G lab=DRST}
C {devices/lab_pin.sym} 2420 790 0 0 {name=l15_S lab=r}
C {devices/lab_pin.sym} 2420 760 0 0 {name=l15_B lab=VSS}
T {second half of the T-switch reset} 2480 805 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 980 0 0 {name=xdb VDD=VDDV VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 980 0 0 {name=l16_A lab=DRST}
C {devices/lab_pin.sym} 340 980 0 0 {name=l16_Y lab=drstb}
T {DRST inverted for the T-switch} 380 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 980 0 0 {name=MRT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l17_D lab=rm}
C {devices/lab_pin.sym} 980 980 0 0 {name=l17_G lab=drstb}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l17_S lab=s}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l17_B lab=VSS}
T {T-switch: while DRST=0, holds rm at s (within ~20 mV of Chold), so MR1 sees no drain-source voltage and Chold does not leak to r: droop 0.33 -> ~0 mV per 100 ns} 1080 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 980 0 0 {name=MPT2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l18_D lab=cs}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l18_G lab=pb}
C {devices/lab_pin.sym} 1720 950 0 0 {name=l18_S lab=VDDV}
C {devices/lab_pin.sym} 1720 980 0 0 {name=l18_B lab=VDDV}
T {tail ~20 uA, from the PMOS mirror} 1780 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 980 0 0 {name=MP1 l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1010 0 0 {name=l19_D lab=d1}
C {devices/lab_pin.sym} 2380 980 0 0 {name=l19_G lab=hold}
C {devices/lab_pin.sym} 2420 950 0 0 {name=l19_S lab=cs}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l19_B lab=VDDV}
T {input pair, PMOS since hold and r sit near 0.15 V; W/L 50 keeps it near weak inversion, gm ~ I/(n*UT)} 2480 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP2 l=0.2u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l20_D lab=d2}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l20_G lab=r}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l20_S lab=cs}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l20_B lab=VDDV}
T {reference side on r: Chold above r moves current into MP2, so d2 rises with the peak (same sense)} 380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 1200 0 0 {name=R1 w=0.5u l=8u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l21_P lab=d1}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l21_M lab=VSS}
T {load ~22 kohm} 1080 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1700 1200 0 0 {name=R2 w=0.5u l=8u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l22_P lab=d2}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l22_M lab=VSS}
T {load ~22 kohm: d2 ~ 0.2 V at rest; gain gm*R/2 ~ 2 (hold - r to d2); longer puts DET over 0.9 V at ff_cold} 1780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MPF l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l23_D lab=VSS}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l23_G lab=d2}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l23_S lab=DET}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l23_B lab=DET}
T {PMOS follower, well on its source: DET = d2 + Vsg, 0.68-0.83 V over the corners, same sense as the peak} 2480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1420 0 0 {name=MPB l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1450 0 0 {name=l24_D lab=DET}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l24_G lab=pb}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l24_S lab=VDDV}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l24_B lab=VDDV}
T {buffer current source, ~2.5x the reference: DET settles in a few ns into 2 pF} 380 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1420 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l25_D lab=pb}
C {devices/lab_pin.sym} 980 1420 0 0 {name=l25_G lab=pb}
C {devices/lab_pin.sym} 1020 1390 0 0 {name=l25_S lab=VDDV}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l25_B lab=VDDV}
T {mirror diode} 1080 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1420 0 0 {name=MNM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1390 0 0 {name=l26_D lab=pb}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l26_G lab=nb}
C {devices/lab_pin.sym} 1720 1450 0 0 {name=l26_S lab=VSS}
C {devices/lab_pin.sym} 1720 1420 0 0 {name=l26_B lab=VSS}
T {copies the reference into the PMOS mirror} 1780 1465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1420 0 0 {name=MPO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1450 0 0 {name=l27_D lab=pb}
C {devices/lab_pin.sym} 2380 1420 0 0 {name=l27_G lab=TEST}
C {devices/lab_pin.sym} 2420 1390 0 0 {name=l27_S lab=VDDV}
C {devices/lab_pin.sym} 2420 1420 0 0 {name=l27_B lab=VDDV}
T {holds the buffer source and the tail off while TEST=0} 2480 1465 0 0 0.2 0.2 {}
