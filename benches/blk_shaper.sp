* blk_shaper: block bench of the shaper leaf alone (not the whole macro).
* Measures the ANT pulse at the 50 MHz setting: PCLK 1.25 ns high every 20 ns, PRE high for the first 5 ns
* (one PCLK rise under PRE must fire nothing), then DATA 1,0,1,0 (first bit differs from the latch's reset 0).
* Prints pp of settled pulses, X's swing about its bias in both pulses, the peak current of each driver, and writes the ANT waveform (ant.txt) and WIN
* (win.txt) for the pulse checks (spectral peak, in-band energy, cross-correlation, WIN timing) in a script.
* ANT: 50 ohm || 150 fF pad from sources.inc, plus 125 fF standing in for the shunt, detector tap and wire.
.include $ROOT/benches/sources.inc

Xsh vdd 0 pclk data pre ant win shaper
Cant ant 0 125f
* VDDV decap of the power gate (architecture: >= 15 pF); the shaper sits on VDDV behind it
Cvddv vdd 0 15p
* WIN load: the detector's sampling switch gate and its wire
Cwin win 0 5f

* pins: 50 ohm sources with 40 ps edges through kit buffers (pindrv)
Vpclk pclk_s 0 PULSE(0 {vdd} 2n 40p 40p 1.21n 20n)
Xpclk pclk_s pclk vdd 0 pindrv
Vpre pre_s 0 PWL(0 {vdd} 5n {vdd} 5.04n 0)
Xpre pre_s pre vdd 0 pindrv
* DATA 1 for the rises at 22 and 62 ns, 0 for 42 and 82 ns; changes 10 ns before each rise
Vdata data_s 0 PWL(0 {vdd} 32n {vdd} 32.04n 0 52n 0 52.04n {vdd} 72n {vdd} 72.04n 0)
Xdata data_s data vdd 0 pindrv

.options method=gear reltol=1e-4
.tran 1p 84n 0 2p
.save v(ant) v(win) v(xsh.X) v(pclk)
.save @n.xsh.xmp1.nsg13_lv_pmos[ids] @n.xsh.xmp2.nsg13_lv_pmos[ids] @n.xsh.xmp3.nsg13_lv_pmos[ids] @n.xsh.xmp4.nsg13_lv_pmos[ids]
.save @n.xsh.xmn1.nsg13_lv_nmos[ids] @n.xsh.xmn2.nsg13_lv_nmos[ids] @n.xsh.xmn3.nsg13_lv_nmos[ids] @n.xsh.xmn4.nsg13_lv_nmos[ids]

.control
run
let ap1 = abs(@n.xsh.xmp1.nsg13_lv_pmos[ids])
let an1 = abs(@n.xsh.xmn1.nsg13_lv_nmos[ids])
let ap2 = abs(@n.xsh.xmp2.nsg13_lv_pmos[ids])
let an2 = abs(@n.xsh.xmn2.nsg13_lv_nmos[ids])
let ap3 = abs(@n.xsh.xmp3.nsg13_lv_pmos[ids])
let an3 = abs(@n.xsh.xmn3.nsg13_lv_nmos[ids])
let ap4 = abs(@n.xsh.xmp4.nsg13_lv_pmos[ids])
let an4 = abs(@n.xsh.xmn4.nsg13_lv_nmos[ids])
* pulse under PRE (must be none), first pulse, and the settled pair (+ at 62 ns, - at 82 ns)
meas tran a0max MAX v(ant) from=2n to=3.8n
meas tran a0min MIN v(ant) from=2n to=3.8n
meas tran a1max MAX v(ant) from=22n to=23.8n
meas tran a1min MIN v(ant) from=22n to=23.8n
meas tran a3max MAX v(ant) from=62n to=63.8n
meas tran a3min MIN v(ant) from=62n to=63.8n
meas tran a4max MAX v(ant) from=82n to=83.8n
meas tran a4min MIN v(ant) from=82n to=83.8n
meas tran xmax MAX v(xsh.X) from=62n to=63.8n
meas tran xmin MIN v(xsh.X) from=62n to=63.8n
meas tran xbias AVG v(xsh.X) from=55n to=61n
meas tran xmax4 MAX v(xsh.X) from=82n to=83.8n
meas tran xmin4 MIN v(xsh.X) from=82n to=83.8n
let pp_pre_mv = 1000*(a0max - a0min)
let pp1_mv = 1000*(a1max - a1min)
let pp_mv = 1000*(a3max - a3min)
let pp_neg_mv = 1000*(a4max - a4min)
let x_bias_mv = 1000*xbias
let x_swing_hi_mv = 1000*(xmax - xbias)
let x_swing_lo_mv = 1000*(xbias - xmin)
let x_swing_hi_neg_mv = 1000*(xmax4 - xbias)
let x_swing_lo_neg_mv = 1000*(xbias - xmin4)
echo "pp_pre_mv = $&pp_pre_mv"
echo "pp1_mv = $&pp1_mv"
echo "pp_mv = $&pp_mv"
echo "pp_neg_mv = $&pp_neg_mv"
echo "x_bias_mv = $&x_bias_mv"
echo "x_swing_hi_mv = $&x_swing_hi_mv"
echo "x_swing_lo_mv = $&x_swing_lo_mv"
echo "x_swing_hi_neg_mv = $&x_swing_hi_neg_mv"
echo "x_swing_lo_neg_mv = $&x_swing_lo_neg_mv"
* driver peak currents (mA) in the positive pulse (P1 N2 P3 N4) and the negative one (N1 P2 N3 P4)
meas tran ip1 MAX ap1 from=62n to=63.8n
meas tran in2 MAX an2 from=62n to=63.8n
meas tran ip3 MAX ap3 from=62n to=63.8n
meas tran in4 MAX an4 from=62n to=63.8n
meas tran in1 MAX an1 from=82n to=83.8n
meas tran ip2 MAX ap2 from=82n to=83.8n
meas tran in3 MAX an3 from=82n to=83.8n
meas tran ip4 MAX ap4 from=82n to=83.8n
let i_p1_ma = 1000*ip1
let i_n2_ma = 1000*in2
let i_p3_ma = 1000*ip3
let i_n4_ma = 1000*in4
let i_n1_ma = 1000*in1
let i_p2_ma = 1000*ip2
let i_n3_ma = 1000*in3
let i_p4_ma = 1000*ip4
echo "i_p1_ma = $&i_p1_ma"
echo "i_n2_ma = $&i_n2_ma"
echo "i_p3_ma = $&i_p3_ma"
echo "i_n4_ma = $&i_n4_ma"
echo "i_n1_ma = $&i_n1_ma"
echo "i_p2_ma = $&i_p2_ma"
echo "i_n3_ma = $&i_n3_ma"
echo "i_p4_ma = $&i_p4_ma"
wrdata ant.txt v(ant) v(xsh.X)
wrdata win.txt v(win)
.endc
.end
