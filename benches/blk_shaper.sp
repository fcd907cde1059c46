blk_shaper: block bench of the pulse shaper leaf
* ------------------------------------------------------------------------------------------------
* blk_shaper.sp              shaper leaf alone, 50 MHz pulses from wake
* ------------------------------------------------------------------------------------------------
* No row: design figures of the shaper at the 50 MHz setting. VDDV starts at 0.7 VDD and ramps at
* 1 ns; RSTN rises at 3 ns, PRE falls at 6 ns. PCLK rises at 3.5 ns (under PRE, no pulse), then 8,
* 28, 48 and 68 ns with DATA 1, 0, 1, 0. DATA moves 150 ps before the rises at 8 and 28 ns and
* 150 ps after those at 28 and 48 ns. Writes time, v(ant), v(pclk) to blk_shaper_ant.txt for
* scripts/blk_shaper_post.tcl.
.include $ROOT/benches/sources.inc

Xsh vddv 0 pclk data pre rstn ant win shaper

* loads
Cant ant 0 125f
Cwin win 0 5f

* VDDV: the power gate's rail, 0.7 VDD until 1 ns, bond wire and decap
Vrail vrail 0 PWL(0 {0.7*vdd} 1n {0.7*vdd} 2.5n {vdd})
Rrail vrail vr1 0.5
Lrail vr1 vddv 1n
Cvddv vddv 0 15p

* pins
Vpclk pclk_s 0 PWL(0 0 3.5n 0 3.54n {vdd} 4.75n {vdd} 4.79n 0 8n 0 8.04n {vdd} 9.25n {vdd} 9.29n 0
+ 28n 0 28.04n {vdd} 29.25n {vdd} 29.29n 0 48n 0 48.04n {vdd} 49.25n {vdd} 49.29n 0
+ 68n 0 68.04n {vdd} 69.25n {vdd} 69.29n 0)
Xpclk pclk_s pclk vdrv 0 pindrv
Vpre pre_s 0 PWL(0 {vdd} 6n {vdd} 6.04n 0)
Xpre pre_s pre vdrv 0 pindrv
Vrstn rstn_s 0 PWL(0 0 3n 0 3.04n {vdd})
Xrstn rstn_s rstn vdrv 0 pindrv
Vdata data_s 0 PWL(0 0 7.83n 0 7.87n {vdd} 27.83n {vdd} 27.87n 0 28.13n 0 28.17n {vdd}
+ 48.13n {vdd} 48.17n 0)
Xdata data_s data vdrv 0 pindrv

.tran 1p 70.2n 0 2p
.save v(ant) v(pclk) v(win) v(vddv) v(vrail) i(Vrail) v(xsh.X) v(xsh.pp) v(xsh.pn) v(xsh.tn0) v(xsh.tp0)
.save v(xsh.tp1) v(xsh.tp2) v(xsh.tp3) v(xsh.tp4) v(xsh.tn1) v(xsh.tn2) v(xsh.tn3) v(xsh.tn4)
.save v(xsh.gp1) v(xsh.gp2) v(xsh.gp3) v(xsh.gp4) v(xsh.gn1) v(xsh.gn2) v(xsh.gn3) v(xsh.gn4)
.save @n.xsh.xd1.xmp.nsg13_lv_pmos[ids] @n.xsh.xd2.xmp.nsg13_lv_pmos[ids] @n.xsh.xd3.xmp.nsg13_lv_pmos[ids]
.save @n.xsh.xd4.xmp.nsg13_lv_pmos[ids] @n.xsh.xd1.xmn.nsg13_lv_nmos[ids] @n.xsh.xd2.xmn.nsg13_lv_nmos[ids]
.save @n.xsh.xd3.xmn.nsg13_lv_nmos[ids] @n.xsh.xd4.xmn.nsg13_lv_nmos[ids]

.control
set wr_singlescale
set wr_vecnames
run
wrdata blk_shaper_ant.txt v(ant) v(pclk)
meas tran vnow FIND v(vrail) AT=40n
let half = vnow/2
let hv = v(vddv)/2

* ---- PCLK rises at the pin
meas tran tr1 WHEN v(pclk)=half RISE=1
meas tran tr2 WHEN v(pclk)=half RISE=2
meas tran tr3 WHEN v(pclk)=half RISE=3
meas tran tr4 WHEN v(pclk)=half RISE=4
meas tran tr5 WHEN v(pclk)=half RISE=5

* ---- pulses: under PRE, first after wake, settled positive (48 ns) and negative (68 ns)
meas tran a0max MAX v(ant) from=3.5n to=5.5n
meas tran a0min MIN v(ant) from=3.5n to=5.5n
meas tran a1max MAX v(ant) from=8n to=10n
meas tran a1min MIN v(ant) from=8n to=10n
meas tran a3max MAX v(ant) from=48n to=50n
meas tran a3min MIN v(ant) from=48n to=50n
meas tran a4max MAX v(ant) from=68n to=70n
meas tran a4min MIN v(ant) from=68n to=70n
let pp_pre_mv = 1000*(a0max - a0min)
let pp_first_mv = 1000*(a1max - a1min)
let pp_pos_mv = 1000*(a3max - a3min)
let pp_neg_mv = 1000*(a4max - a4min)
let main_lobe_ratio = a3max/(-a4min)
let wake_first_pct = 100*(pp_first_mv/pp_pos_mv - 1)
echo "pp_pre_mv = $&pp_pre_mv"
echo "pp_first_mv = $&pp_first_mv"
echo "pp_pos_mv = $&pp_pos_mv"
echo "pp_neg_mv = $&pp_neg_mv"
echo "main_lobe_ratio = $&main_lobe_ratio"
echo "wake_first_pct = $&wake_first_pct"

* ---- wake: ANT before the first pulse, X before the first and a settled pulse
meas tran g1max MAX v(ant) from=0 to=7.9n
meas tran g1min MIN v(ant) from=0 to=7.9n
let ant_glitch_mv = 1000*max(g1max, -g1min)
meas tran xfirst FIND v(xsh.X) AT=7.9n
meas tran xsettled FIND v(xsh.X) AT=47.9n
meas tran vfirst FIND v(vddv) AT=7.9n
meas tran vsettled FIND v(vddv) AT=47.9n
let x_first_mv = 1000*(xfirst - vfirst/2)
let x_settled_mv = 1000*(xsettled - vsettled/2)
echo "ant_glitch_mv = $&ant_glitch_mv"
echo "x_first_mv = $&x_first_mv"
echo "x_settled_mv = $&x_settled_mv"

* ---- X: swing about its bias
meas tran xmax3 MAX v(xsh.X) from=48n to=50n
meas tran xmin3 MIN v(xsh.X) from=48n to=50n
meas tran xmax4 MAX v(xsh.X) from=68n to=70n
meas tran xmin4 MIN v(xsh.X) from=68n to=70n
let x_hi_mv = 1000*(max(xmax3, xmax4) - xsettled)
let x_lo_mv = 1000*(xsettled - min(xmin3, xmin4))
echo "x_hi_mv = $&x_hi_mv"
echo "x_lo_mv = $&x_lo_mv"

* ---- drivers: peak current (mA) and charge (fC); positive pulse P1 N2 P3 N4, negative N1 P2 N3 P4
let ap1 = abs(@n.xsh.xd1.xmp.nsg13_lv_pmos[ids])
let ap2 = abs(@n.xsh.xd2.xmp.nsg13_lv_pmos[ids])
let ap3 = abs(@n.xsh.xd3.xmp.nsg13_lv_pmos[ids])
let ap4 = abs(@n.xsh.xd4.xmp.nsg13_lv_pmos[ids])
let an1 = abs(@n.xsh.xd1.xmn.nsg13_lv_nmos[ids])
let an2 = abs(@n.xsh.xd2.xmn.nsg13_lv_nmos[ids])
let an3 = abs(@n.xsh.xd3.xmn.nsg13_lv_nmos[ids])
let an4 = abs(@n.xsh.xd4.xmn.nsg13_lv_nmos[ids])
meas tran ip1 MAX ap1 from=48n to=50n
meas tran in2 MAX an2 from=48n to=50n
meas tran ip3 MAX ap3 from=48n to=50n
meas tran in4 MAX an4 from=48n to=50n
meas tran in1 MAX an1 from=68n to=70n
meas tran ip2 MAX ap2 from=68n to=70n
meas tran in3 MAX an3 from=68n to=70n
meas tran ip4 MAX ap4 from=68n to=70n
meas tran qp1 INTEG ap1 from=48n to=50n
meas tran qn2 INTEG an2 from=48n to=50n
meas tran qp3 INTEG ap3 from=48n to=50n
meas tran qn4 INTEG an4 from=48n to=50n
meas tran qn1 INTEG an1 from=68n to=70n
meas tran qp2 INTEG ap2 from=68n to=70n
meas tran qn3 INTEG an3 from=68n to=70n
meas tran qp4 INTEG ap4 from=68n to=70n
let i_p1_ma = 1000*ip1
let i_n2_ma = 1000*in2
let i_p3_ma = 1000*ip3
let i_n4_ma = 1000*in4
let i_n1_ma = 1000*in1
let i_p2_ma = 1000*ip2
let i_n3_ma = 1000*in3
let i_p4_ma = 1000*ip4
let q_p1_fc = 1e15*qp1
let q_n2_fc = 1e15*qn2
let q_p3_fc = 1e15*qp3
let q_n4_fc = 1e15*qn4
let q_n1_fc = 1e15*qn1
let q_p2_fc = 1e15*qp2
let q_n3_fc = 1e15*qn3
let q_p4_fc = 1e15*qp4
echo "i_p1_ma = $&i_p1_ma"
echo "i_n2_ma = $&i_n2_ma"
echo "i_p3_ma = $&i_p3_ma"
echo "i_n4_ma = $&i_n4_ma"
echo "i_n1_ma = $&i_n1_ma"
echo "i_p2_ma = $&i_p2_ma"
echo "i_n3_ma = $&i_n3_ma"
echo "i_p4_ma = $&i_p4_ma"
echo "q_p1_fc = $&q_p1_fc"
echo "q_n2_fc = $&q_n2_fc"
echo "q_p3_fc = $&q_p3_fc"
echo "q_n4_fc = $&q_n4_fc"
echo "q_n1_fc = $&q_n1_fc"
echo "q_p2_fc = $&q_p2_fc"
echo "q_n3_fc = $&q_n3_fc"
echo "q_p4_fc = $&q_p4_fc"

* ---- windows: tap crossings (positive pulse on the tp taps, negative on the tn taps)
meas tran wp0 WHEN v(xsh.tp0)=hv CROSS=1 TD=48n
meas tran wp1 WHEN v(xsh.tp1)=hv CROSS=1 TD=48n
meas tran wp2 WHEN v(xsh.tp2)=hv CROSS=1 TD=48n
meas tran wp3 WHEN v(xsh.tp3)=hv CROSS=1 TD=48n
meas tran wp4 WHEN v(xsh.tp4)=hv CROSS=1 TD=48n
meas tran wn0 WHEN v(xsh.tn0)=hv CROSS=1 TD=68n
meas tran wn1 WHEN v(xsh.tn1)=hv CROSS=1 TD=68n
meas tran wn2 WHEN v(xsh.tn2)=hv CROSS=1 TD=68n
meas tran wn3 WHEN v(xsh.tn3)=hv CROSS=1 TD=68n
meas tran wn4 WHEN v(xsh.tn4)=hv CROSS=1 TD=68n
let step_1_ps = 1e12*(wp1 - wp0)
let step_2_ps = 1e12*(wp2 - wp1)
let step_3_ps = 1e12*(wp3 - wp2)
let step_4_ps = 1e12*(wp4 - wp3)
echo "step_1_ps = $&step_1_ps"
echo "step_2_ps = $&step_2_ps"
echo "step_3_ps = $&step_3_ps"
echo "step_4_ps = $&step_4_ps"

* ---- enables at the driver gates (VDDV/2): start s, end e
meas tran p1s WHEN v(xsh.gp1)=hv FALL=1 TD=48n
meas tran p1e WHEN v(xsh.gp1)=hv RISE=1 TD=48n
meas tran n2s WHEN v(xsh.gn2)=hv RISE=1 TD=48n
meas tran n2e WHEN v(xsh.gn2)=hv FALL=1 TD=48n
meas tran p3s WHEN v(xsh.gp3)=hv FALL=1 TD=48n
meas tran p3e WHEN v(xsh.gp3)=hv RISE=1 TD=48n
meas tran n4s WHEN v(xsh.gn4)=hv RISE=1 TD=48n
meas tran n4e WHEN v(xsh.gn4)=hv FALL=1 TD=48n
meas tran n1s WHEN v(xsh.gn1)=hv RISE=1 TD=68n
meas tran n1e WHEN v(xsh.gn1)=hv FALL=1 TD=68n
meas tran p2s WHEN v(xsh.gp2)=hv FALL=1 TD=68n
meas tran p2e WHEN v(xsh.gp2)=hv RISE=1 TD=68n
meas tran n3s WHEN v(xsh.gn3)=hv RISE=1 TD=68n
meas tran n3e WHEN v(xsh.gn3)=hv FALL=1 TD=68n
meas tran p4s WHEN v(xsh.gp4)=hv FALL=1 TD=68n
meas tran p4e WHEN v(xsh.gp4)=hv RISE=1 TD=68n
let en_p1_ps = 1e12*(p1e - p1s)
let en_n2_ps = 1e12*(n2e - n2s)
let en_p3_ps = 1e12*(p3e - p3s)
let en_n4_ps = 1e12*(n4e - n4s)
let en_n1_ps = 1e12*(n1e - n1s)
let en_p2_ps = 1e12*(p2e - p2s)
let en_n3_ps = 1e12*(n3e - n3s)
let en_p4_ps = 1e12*(p4e - p4s)
echo "en_p1_ps = $&en_p1_ps"
echo "en_n2_ps = $&en_n2_ps"
echo "en_p3_ps = $&en_p3_ps"
echo "en_n4_ps = $&en_n4_ps"
echo "en_n1_ps = $&en_n1_ps"
echo "en_p2_ps = $&en_p2_ps"
echo "en_n3_ps = $&en_n3_ps"
echo "en_p4_ps = $&en_p4_ps"
let r1 = (p1e - p1s)/(wp1 - wp0)
let r2 = (n2e - n2s)/(wp2 - wp1)
let r3 = (p3e - p3s)/(wp3 - wp2)
let r4 = (n4e - n4s)/(wp4 - wp3)
let r5 = (n1e - n1s)/(wn1 - wn0)
let r6 = (p2e - p2s)/(wn2 - wn1)
let r7 = (n3e - n3s)/(wn3 - wn2)
let r8 = (p4e - p4s)/(wn4 - wn3)
let en_width_min = min(min(min(r1, r2), min(r3, r4)), min(min(r5, r6), min(r7, r8)))
echo "en_width_min = $&en_width_min"
let o1 = max(max(p1e - n2s, n2e - p3s), p3e - n4s)
let o2 = max(max(n1e - p2s, p2e - n3s), n3e - p4s)
let overlap_max_ps = 1e12*max(o1, o2)
echo "overlap_max_ps = $&overlap_max_ps"
let t_slot4_end_ps = 1e12*max(n4e - tr4, p4e - tr5)
echo "t_slot4_end_ps = $&t_slot4_end_ps"

* ---- POL settled before slot 1 opens, at every rise that changes it
meas tran pp2 WHEN v(xsh.pp)=hv RISE=1 TD=7n
meas tran pn2 WHEN v(xsh.pn)=hv FALL=1 TD=7n
meas tran pp3 WHEN v(xsh.pp)=hv FALL=1 TD=27n
meas tran pn3 WHEN v(xsh.pn)=hv RISE=1 TD=27n
meas tran pp4 WHEN v(xsh.pp)=hv RISE=1 TD=47n
meas tran pn4 WHEN v(xsh.pn)=hv FALL=1 TD=47n
meas tran pp5 WHEN v(xsh.pp)=hv FALL=1 TD=67n
meas tran pn5 WHEN v(xsh.pn)=hv RISE=1 TD=67n
meas tran sn2 WHEN v(xsh.tn0)=hv CROSS=1 TD=7n
meas tran sp2 WHEN v(xsh.tp0)=hv CROSS=1 TD=7n
meas tran sn3 WHEN v(xsh.tn0)=hv CROSS=1 TD=27n
meas tran sp3 WHEN v(xsh.tp0)=hv CROSS=1 TD=27n
meas tran sn4 WHEN v(xsh.tn0)=hv CROSS=1 TD=47n
meas tran sp4 WHEN v(xsh.tp0)=hv CROSS=1 TD=47n
meas tran sn5 WHEN v(xsh.tn0)=hv CROSS=1 TD=67n
meas tran sp5 WHEN v(xsh.tp0)=hv CROSS=1 TD=67n
let s2 = min(sn2, sp2)
let s3 = min(sn3, sp3)
let s4 = min(sn4, sp4)
let s5 = min(sn5, sp5)
let m2 = s2 - max(pp2, pn2)
let m3 = s3 - max(pp3, pn3)
let m4 = s4 - max(pp4, pn4)
let m5 = s5 - max(pp5, pn5)
let pol_margin_ps = 1e12*min(min(m2, m3), min(m4, m5))
let t_pol_ps = 1e12*max(max(pp2, pn2) - tr2, max(pp3, pn3) - tr3)
echo "pol_margin_ps = $&pol_margin_ps"
echo "t_pol_ps = $&t_pol_ps"

* ---- WIN against the main positive lobe's peak (lead and lag positive when WIN covers it)
meas tran tpk MAX_AT v(ant) from=48n to=50n
meas tran wr WHEN v(win)=hv RISE=1 TD=48n
meas tran wf WHEN v(win)=hv FALL=1 TD=48n
let win_lead_ps = 1e12*(tpk - wr)
let win_lag_ps = 1e12*(wf - tpk)
echo "win_lead_ps = $&win_lead_ps"
echo "win_lag_ps = $&win_lag_ps"
meas tran wneg MAX v(win) from=68n to=70n
let win_neg_mv = 1000*wneg
echo "win_neg_mv = $&win_neg_mv"

* ---- idle drivers: the other pulse's driver gates, largest move towards on
meas tran gi1 MIN v(xsh.gp2) from=48n to=50n
meas tran gi2 MIN v(xsh.gp4) from=48n to=50n
meas tran gi3 MAX v(xsh.gn1) from=48n to=50n
meas tran gi4 MAX v(xsh.gn3) from=48n to=50n
meas tran gi5 MIN v(xsh.gp1) from=68n to=70n
meas tran gi6 MIN v(xsh.gp3) from=68n to=70n
meas tran gi7 MAX v(xsh.gn2) from=68n to=70n
meas tran gi8 MAX v(xsh.gn4) from=68n to=70n
let gip = max(max(vsettled - gi1, vsettled - gi2), max(vsettled - gi5, vsettled - gi6))
let gin = max(max(gi3, gi4), max(gi7, gi8))
let idle_gate_mv = 1000*max(gip, gin)
echo "idle_gate_mv = $&idle_gate_mv"

* ---- energy: the positive pulse's charge over a quiet 10 ns, the static draw for 2.5 ns on top
meas tran qpulse INTEG i(Vrail) from=47.9n to=57.9n
meas tran qquiet INTEG i(Vrail) from=57.9n to=67.9n
let e_pulse_pj = 1e12*vnow*(qquiet - qpulse)
let e_400_pj = e_pulse_pj - 1e12*vnow*qquiet/4
let i_static_ua = -1e6*qquiet/10n
echo "e_pulse_pj = $&e_pulse_pj"
echo "e_400_pj = $&e_400_pj"
echo "i_static_ua = $&i_static_ua"
.endc
.end
