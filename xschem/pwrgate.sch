v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pwrgate: PMOS header VDD->VDDV with an RC-slowed gate, MOS decap, always-on power-good and delayed RSTN} 0 -240 0 0 0.4 0.4 {}
T {Always-on parts (VDD): xen, RG, RD, CD, MRS, xdl, MS1-MS4, xpg, xrs. Sleep: EN=0, hg=dl=VDD, RSTN=0.} 0 -180 0 0 0.25 0.25 {}
T {RSTN rises when both the replica RC delay (RD x CD, tracks RG x gate) has run and VDDV >= ~0.7 VDD.} 0 -140 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -80 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -60 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 0 -40 0 0 {name=p4 lab=VDDV}
C {devices/opin.sym} 0 -20 0 0 {name=p5 lab=RSTN}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 300 150 0 0 {name=xen VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 150 0 0 {name=l1 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 340 150 0 0 {name=l2 sig_type=std_logic lab=enb}
T {always-on EN buffer on VDD: ~0.3 kohm out, small beside RG and RD, so both delays are kit-resistor RCs} 410 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=RG w=1u l=7.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l3 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l4 sig_type=std_logic lab=hg}
T {2.0 kohm rppd x ~1.1 pF header gate: VDDV at 0.9 VDD 3.6 ns after EN at ss_hot, 2.3 ns at ff; inrush <= 17 mA} 1310 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 150 0 0 {name=MH l=0.2u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l5 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l6 sig_type=std_logic lab=hg}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 150 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {header: L 0.2 leaks 0.72 nA/um at ff_hot (3.2 at 0.13), 0.23 uA; 320 um gives 14 ohm at ss_hot, 5 mA -> 70 mV} 2210 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MDC l=2u w=700u ng=70 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 120 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2980 150 0 0 {name=l10 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 150 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {VDDV decap: 1400 um2 x 12.8 fF/um2 = 18 pF; 4 mA x 100 ps droops 22 mV; L 2 um keeps its ESR tau ~30 ps} 3110 195 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=RD w=1u l=30.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 420 0 0 {name=l13 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 300 480 0 0 {name=l14 sig_type=std_logic lab=dl}
T {8.0 kohm rppd x 0.5 pF cmim: RSTN delay; same resistor and wcs/bcs corners as the gate RC, so it tracks the ramp} 410 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 450 0 0 {name=CD model=cap_cmim w=18.25u l=18.25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l15 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {0.5 pF: linear, so the delay is R x C only (a MOS cap here moved it the wrong way over corners)} 1310 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 450 0 0 {name=MRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 480 0 0 {name=l17 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {recharges dl within ~0.2 ns when EN falls, so a short sleep runs the whole delay again} 2210 495 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3000 450 0 0 {name=xdl VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2960 450 0 0 {name=l21 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 3040 450 0 0 {name=l22 sig_type=std_logic lab=dly}
T {dly rises when dl falls below ~VDD/2: ~1.3x the ramp time at every corner} 3110 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 780 0 0 {name=l23 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 280 750 0 0 {name=l24 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 320 720 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 750 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {power-good NAND(VDDV, EN) on VDD: strong P ...} 410 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l27 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {EN low holds pgn high, so VDDV at any level in sleep draws no current} 1310 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 750 0 0 {name=MS3 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 720 0 0 {name=l31 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 2080 750 0 0 {name=l32 sig_type=std_logic lab=VDDV}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l33 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2120 750 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {... weak long N: trips at VDDV ~0.7 VDD (it cannot reach 0.9 VDD); catches a header that never turns on} 2210 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 750 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 720 0 0 {name=l35 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2980 750 0 0 {name=l36 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3020 780 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 750 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 1050 0 0 {name=xpg VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 260 1050 0 0 {name=l39 sig_type=std_logic lab=pgn}
C {devices/lab_pin.sym} 340 1050 0 0 {name=l40 sig_type=std_logic lab=pg}
T {pg = VDDV good AND EN; falls at once with EN} 410 1095 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 1200 1050 0 0 {name=xrs VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 1030 0 0 {name=l41 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1260 1050 0 0 {name=l43 sig_type=std_logic lab=RSTN}
T {RSTN = delay done AND power good: drives the async resets of every VDDV flop} 1310 1095 0 0 0.2 0.2 {}
