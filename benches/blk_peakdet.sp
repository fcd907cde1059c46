* blk_peakdet: peak detector alone, driven as the sequencer drives it in test mode
* Five groups, 210 ns apart: DRST high 2.5 ns (one CLK), then 8 stand-in pulses on ANT at the spacing of the setting
* (20 / 10 / 5 / 2.5 ns for 50 / 100 / 200 / 400 MHz) and the setting's amplitude (pp 150 mV x 1, 0.707, 0.5,
* 0.354: positive peaks ~92 / 65 / 46 / 32 mV), and a fifth group with no pulse (the rest level).
* DET is read 200 ns (80 CLK) after DRST rises in every group (equal windows, as the sequencer's SMPL).
* Stand-in shaper: an ideal current into ANT (bench only), four triangular slots; the slot spacing follows the
* shaper's spectral peak at the corner (5.0 GHz at tt, 3.8 at ss, 6.4 at ff: the shaper's first pass at
* tt / ss_hot / ff_cold; ss_cold and ff_hot take their process's figures). The corner is told by vdd.
* WIN: through a kit buffer as in the macro (the shaper drives it from a sg13g2_buf_2), high from wr before
* the ANT positive peak to wf after it, as the shaper's first pass measured (tt 50/58, ss 46/88, ff 44/40 ps).
* ANT: antenna and pad from sources.inc, 20 fF for Cc's top plate and wire, 90 fF for the shunt's switches.
.include $ROOT/benches/sources.inc

Xdut vdd 0 ant test drst win det peakdet
Ccc ant 0 20f
Csh ant 0 90f

* corner: 0 tt, 1 ss (1.08 V), 2 ff (1.32 V)
.param cn={vdd<1.14 ? 1 : (vdd>1.26 ? 2 : 0)}
* slot scale: spectral peak at ANT 5.0 / 3.8 / 6.4 GHz; pp of the unit shape on this load; ANT peak after slot 0
.param sc={cn==1 ? 1.22 : (cn==2 ? 0.715 : 0.92)}
.param upp={cn==1 ? 276.2 : (cn==2 ? 245.8 : 262.0)}
.param tpk={cn==1 ? 228.7p : (cn==2 ? 137.7p : 174.7p)}
* WIN edges from the ANT peak (shaper figures), and the bench buffer's delay at the corner (rise / fall)
.param wr={cn==1 ? 46p : (cn==2 ? 44p : 50p)}
.param wf={cn==1 ? 88p : (cn==2 ? 40p : 58p)}
.param bdr={cn==1 ? 178.6p : (cn==2 ? 78.8p : 114.9p)}
.param bdf={cn==1 ? 177.6p : (cn==2 ? 78.9p : 116.9p)}
* pp at ANT of the 50 MHz group (mV)
.param ppk=150 ksc={ppk/upp}
.param a0=1 a1=0.70711 a2=0.5 a3=0.35355 a4=0
.param p0=20n p1=10n p2=5n p3=2.5n p4=20n
.param tg=210n tpre=20n t1st={tpre+4n}
.param ts={90p*sc} tb={80p*sc} we=30p
.param wa={1n+tpk-wr-bdr-we/2} wb={1n+tpk+wf-bdf-we/2}

* one group: unit shape (slot 0 at 1 ns, volts = mA), window, and a gate that keeps only 8 pulses
.subckt grp shp win gate ton=0 per=20n ts=90p tb=80p wa=1n wb=1.1n we=30p
Vs shp 0 PWL(0 0 {1n-tb} 0 1n 1.1 {1n+ts} -2.5 {1n+2*ts} 3.9 {1n+3*ts} -2.5 {1n+3*ts+tb} 0 {per} 0) r=0 td={ton}
Vw win 0 PWL(0 0 {wa} 0 {wa+we} 1 {wb} 1 {wb+we} 0 {per} 0) r=0 td={ton}
Vg gate 0 PWL(0 0 {ton+0.5n} 0 {ton+0.51n} 1 {ton+8*per} 1 {ton+8*per+0.01n} 0)
.ends grp
Xg0 s0 w0 e0 grp ton={0*tg+t1st} per={p0} ts={ts} tb={tb} wa={wa} wb={wb} we={we}
Xg1 s1 w1 e1 grp ton={1*tg+t1st} per={p1} ts={ts} tb={tb} wa={wa} wb={wb} we={we}
Xg2 s2 w2 e2 grp ton={2*tg+t1st} per={p2} ts={ts} tb={tb} wa={wa} wb={wb} we={we}
Xg3 s3 w3 e3 grp ton={3*tg+t1st} per={p3} ts={ts} tb={tb} wa={wa} wb={wb} we={we}
Xg4 s4 w4 e4 grp ton={4*tg+t1st} per={p4} ts={ts} tb={tb} wa={wa} wb={wb} we={we}
Bant 0 ant I = 1m*ksc*(a0*v(e0)*v(s0) + a1*v(e1)*v(s1) + a2*v(e2)*v(s2) + a3*v(e3)*v(s3) + a4*v(e4)*v(s4))
Bwin wins 0 V = vdd*(v(e0)*v(w0) + v(e1)*v(w1) + v(e2)*v(w2) + v(e3)*v(w3) + v(e4)*v(w4))
* WIN as in the macro: a kit buf_2 output (from a kit buffer, as the shaper's chain drives it); every bench driver
* sits on vdrv, so i(vsup) is the detector's own current
Xwa wins wina vdrv 0 pindrv
Xwb win wina vdrv 0 sg13g2_buf_2
Cwin win 0 5f

* groups start after a 20 ns preamble for the bias; DRST high 1-3.5 ns into each group; TEST high from 0.5 ns to the end of the fifth group, then low (bias off)
Vdr drsts 0 PWL(0 0 1n 0 1.04n {vdd} 3.5n {vdd} 3.54n 0 {tg} 0) r=0 td={tpre}
Xdr drsts drst vdrv 0 pindrv
Vte tests 0 PWL(0 0 0.5n 0 0.54n {vdd} {tpre+5*tg} {vdd} {tpre+5*tg+0.04n} 0)
Xte tests test vdrv 0 pindrv

.options method=gear reltol=1e-4
.tran 2p {tpre+5*tg+40n} 0 20p
.save v(ant) v(det) v(win) i(vsup) v(xdut.hold) v(xdut.r)
.control
run
* DET 200 ns after DRST rises (1 ns into the group)
meas tran d0 FIND v(det) AT=221n
meas tran d1 FIND v(det) AT=431n
meas tran d2 FIND v(det) AT=641n
meas tran d3 FIND v(det) AT=851n
meas tran d4 FIND v(det) AT=1061n
* the sample itself: Chold above its reset level (the replica r) at the read of the 50 MHz group
meas tran h0 FIND v(xdut.hold) AT=221n
meas tran r0 FIND v(xdut.r) AT=221n
* droop in the 400 MHz group: last pulse at ~26 ns into the group; from 101 ns to 201 ns
meas tran dd0 FIND v(det) AT=751n
* ANT positive peak and pp of the first pulse of each group
meas tran ap0 MAX v(ant) from=24n to=27n
meas tran am0 MIN v(ant) from=24n to=27n
meas tran ap1 MAX v(ant) from=234n to=237n
meas tran ap2 MAX v(ant) from=444n to=447n
meas tran ap3 MAX v(ant) from=654n to=657n
* spectral check of the stand-in: time of the ANT peak, and WIN's edges at half supply, first pulse
let aq = 0.97*ap0
let wh = 0.5*vecmax(v(win))
meas tran tpa WHEN v(ant)=aq RISE=1 from=24n to=27n
meas tran tpb WHEN v(ant)=aq FALL=1 from=24n to=27n
meas tran twr WHEN v(win)=wh RISE=1 from=24n to=27n
meas tran twf WHEN v(win)=wh FALL=1 from=24n to=27n
* supply current with TEST high, no pulse (rest group, after its 8 windows)
meas tran ion AVG i(vsup) from=1045n to=1065n
* supply current with TEST low (bias off), 15-35 ns after TEST falls
meas tran ioff AVG i(vsup) from=1085n to=1105n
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
let gain = 1000*(h0 - r0)/apos_50
let det_gain = (det_50 - det_rest)/apos_50
let slope = (det_50 - det_400)/(apos_50 - apos_400)
let win_lead = 1e12*((tpa + tpb)/2 - twr)
let win_lag = 1e12*(twf - (tpa + tpb)/2)
let i_off = -1e6*ioff
let i_on = -1e6*ion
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
echo "det_gain = $&det_gain"
echo "win_lead_ps = $&win_lead"
echo "win_lag_ps = $&win_lag"
echo "i_test1_ua = $&i_on"
echo "i_test0_ua = $&i_off"
.endc
.end
