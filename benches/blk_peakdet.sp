* blk_peakdet: peak detector alone, driven as the sequencer drives it in test mode
* Five groups, 170 ns apart: DRST high 2 ns, then 8 stand-in pulses on ANT at the spacing of the setting
* (20 / 10 / 5 / 2.5 ns for 50 / 100 / 200 / 400 MHz) and the setting's amplitude (pp 150 mV x 1, 0.707, 0.5,
* 0.354: positive peaks ~92 / 65 / 46 / 32 mV), and a fifth group with no pulse (the rest level).
* DET is read 160 ns after DRST falls in every group (equal windows, as the sequencer's SMPL).
* WIN: a bench window (through a pin driver) centred on the main positive lobe, 8 per group.
* Stand-in shaper: an ideal current into ANT (bench only), four triangular slots 90 ps apart.
* ANT: antenna and pad from sources.inc, 20 fF for Cc's top plate and wire, 90 fF for the shunt's switches.
.include $ROOT/benches/sources.inc

Xdut vdd 0 ant test drst win det peakdet
Ccc ant 0 20f
Csh ant 0 90f

* pp at ANT of the 50 MHz group (mV); the unit shape gives 266.6 mV pp on this load
.param ppk=150 ksc={ppk/266.6}
.param a0=1 a1=0.70711 a2=0.5 a3=0.35355 a4=0
.param p0=20n p1=10n p2=5n p3=2.5n p4=20n
.param tg=170n tpre=20n t1st={tpre+4n}
* unit shape in group-local time: slots at 1 ns + k*ts (volts = mA)
.param ts=90p tb=80p
* WIN: 90 ps high, centred wc after the shape's start, advanced by the pin driver's delay wdly
.param wc=1.195n ww=90p wdly=45p we=30p
.param wa={wc-ww/2-we/2-wdly} wb={wc+ww/2-we/2-wdly}

.subckt grp shp win gate ton=0 per=20n
.param ts=90p tb=80p wc=1.195n ww=90p wdly=45p we=30p
.param wa={wc-ww/2-we/2-wdly} wb={wc+ww/2-we/2-wdly}
Vs shp 0 PWL(0 0 {1n-tb} 0 1n 1.1 {1n+ts} -2.5 {1n+2*ts} 3.9 {1n+3*ts} -2.5 {1n+3*ts+tb} 0 {per} 0) r=0 td={ton}
Vw win 0 PWL(0 0 {wa} 0 {wa+we} 1 {wb} 1 {wb+we} 0 {per} 0) r=0 td={ton}
Vg gate 0 PWL(0 0 {ton+0.5n} 0 {ton+0.51n} 1 {ton+8*per} 1 {ton+8*per+0.01n} 0)
.ends grp
Xg0 s0 w0 e0 grp ton={0*tg+t1st} per={p0}
Xg1 s1 w1 e1 grp ton={1*tg+t1st} per={p1}
Xg2 s2 w2 e2 grp ton={2*tg+t1st} per={p2}
Xg3 s3 w3 e3 grp ton={3*tg+t1st} per={p3}
Xg4 s4 w4 e4 grp ton={4*tg+t1st} per={p4}
Bant 0 ant I = 1m*ksc*(a0*v(e0)*v(s0) + a1*v(e1)*v(s1) + a2*v(e2)*v(s2) + a3*v(e3)*v(s3) + a4*v(e4)*v(s4))
Bwin wins 0 V = vdd*(v(e0)*v(w0) + v(e1)*v(w1) + v(e2)*v(w2) + v(e3)*v(w3) + v(e4)*v(w4))
Xwin wins win vdd 0 pindrv

* groups start after a 20 ns preamble for the bias; DRST high 1-3 ns into each group; TEST high from 0.5 ns to the end of the fifth group, then low (bias off)
Vdr drsts 0 PWL(0 0 1n 0 1.04n {vdd} 3n {vdd} 3.04n 0 {tg} 0) r=0 td={tpre}
Xdr drsts drst vdd 0 pindrv
Vte tests 0 PWL(0 0 0.5n 0 0.54n {vdd} {tpre+5*tg} {vdd} {tpre+5*tg+0.04n} 0)
Xte tests test vdd 0 pindrv

.options method=gear reltol=1e-4
.tran 2p {tpre+5*tg+40n} 0 20p
.save v(ant) v(det) i(vsup)
.control
run
* DET 160 ns after DRST falls (3 ns into the group)
meas tran d0 FIND v(det) AT=183n
meas tran d1 FIND v(det) AT=353n
meas tran d2 FIND v(det) AT=523n
meas tran d3 FIND v(det) AT=693n
meas tran d4 FIND v(det) AT=863n
* droop in the 400 MHz group: last pulse at ~26 ns into the group; from 63 ns to 163 ns
meas tran dd0 FIND v(det) AT=593n
* ANT positive peak and pp of the first pulse of each group
meas tran ap0 MAX v(ant) from=24n to=27n
meas tran am0 MIN v(ant) from=24n to=27n
meas tran ap1 MAX v(ant) from=194n to=197n
meas tran ap2 MAX v(ant) from=364n to=367n
meas tran ap3 MAX v(ant) from=534n to=537n
* supply current with TEST low (bias off), 20-40 ns after TEST falls
meas tran ioff AVG i(vsup) from=890n to=910n
let det_50 = 1000*d0
let det_100 = 1000*d1
let det_200 = 1000*d2
let det_400 = 1000*d3
let det_rest = 1000*d4
let step_1 = det_50 - det_100
let step_2 = det_100 - det_200
let step_3 = det_200 - det_400
let step_min = min(min(step_1, step_2), step_3)
let droop = 1000*(dd0 - d3)
let pp_50 = 1000*(ap0 - am0)
let apos_50 = 1000*ap0
let apos_100 = 1000*ap1
let apos_200 = 1000*ap2
let apos_400 = 1000*ap3
let gain = (det_50 - det_rest)/apos_50
let slope = (det_50 - det_400)/(apos_50 - apos_400)
let i_off = -1e6*ioff
echo "det_50_mv = $&det_50"
echo "det_100_mv = $&det_100"
echo "det_200_mv = $&det_200"
echo "det_400_mv = $&det_400"
echo "det_rest_mv = $&det_rest"
echo "step_1_mv = $&step_1"
echo "step_2_mv = $&step_2"
echo "step_3_mv = $&step_3"
echo "step_min_mv = $&step_min"
echo "droop_mv_per_100ns = $&droop"
echo "ant_pp_50_mv = $&pp_50"
echo "apos_50_mv = $&apos_50"
echo "apos_100_mv = $&apos_100"
echo "apos_200_mv = $&apos_200"
echo "apos_400_mv = $&apos_400"
echo "sample_gain = $&gain"
echo "sample_slope = $&slope"
echo "i_test0_ua = $&i_off"
.endc
.end
