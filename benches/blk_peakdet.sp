* blk_peakdet: peak detector block bench, test mode, WIN swept +-40 ps
* ------------------------------------------------------------------------------------------------
* blk_peakdet.sp               peak detector alone, WIN lead and lag
* ------------------------------------------------------------------------------------------------
* Design bench for the det_step row (not a sign-off row). Five groups 210 ns apart, each DRST
* (one CLK) and then 8 stand-in pulses at 20 / 10 / 5 / 2.5 ns spacing with ANT pp 150 mV x 1 /
* 0.707 / 0.5 / 0.354, and a fifth group with no pulse (rest level). DET is read 200 ns after
* DRST rises in every group. The five groups run three times, with WIN centred on the ANT peak,
* 40 ps early and 40 ps late. Prints DET per setting, the steps, droop, gain and supply current.

.include $ROOT/benches/sources.inc

Xdut vdd 0 ant test drst win det peakdet
Ccc  ant 0 20f
Csh  ant 0 90f

* ------------------------------------------------------------------------------------------------
* stand-in shaper
* ------------------------------------------------------------------------------------------------
* Four triangular current slots (bench only), slot step ts = 90 ps x sc. sc = 0.8 puts the ANT
* spectral peak at 5.75 GHz at tt; the control section scales sc with the WIN path's kit-buffer
* delay at the corner, so that the peak moves as the shaper's does (0.75x at ss, 1.3x at ff_cold).
.param sc    = 0.8
.param ksc   = 0.57
.param tpk   = 160p
.param woff  = 0
.param bdr   = 115p
.param bdf   = 117p
.param a0=1 a1=0.70711 a2=0.5 a3=0.35355 a4=0
.param p0=20n p1=10n p2=5n p3=2.5n p4=20n
.param tg    = 210n
.param tpre  = 20n
.param t1st  = {tpre+4n}
.param ts    = {90p*sc}
.param tb    = {80p*sc}
.param we    = 30p
* WIN high for 1.3 slot steps, centred woff after the ANT peak
.param wwid  = {1.3*ts}
.param wa    = {1n+tpk+woff-wwid/2-bdr-we/2}
.param wb    = {1n+tpk+woff+wwid/2-bdf-we/2}

* one group: unit shape (slot 0 at 1 ns, volts = mA), window, and a gate that keeps 8 pulses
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

* WIN through a kit buf_2, as the shaper drives it
Xwa  wins wina vdrv 0 pindrv
Xwb  win wina vdrv 0 sg13g2_buf_2
Cwin win 0 5f

* ------------------------------------------------------------------------------------------------
* test-mode pins
* ------------------------------------------------------------------------------------------------
* DRST high 1-3.5 ns into each group; TEST high from 0.5 ns to the end of the fifth group
Vdr drsts 0 PWL(0 0 1n 0 1.04n {vdd} 3.5n {vdd} 3.54n 0 {tg} 0) r=0 td={tpre}
Xdr drsts drst vdrv 0 pindrv
Vte tests 0 PWL(0 0 0.5n 0 0.54n {vdd} {tpre+5*tg} {vdd} {tpre+5*tg+0.04n} 0)
Xte tests test vdrv 0 pindrv

.options method=gear reltol=1e-4
.save v(ant) v(det) v(win) v(wins) i(vsup) v(xdut.hold) v(xdut.r)

.control
* ------------------------------------------------------------------------------------------------
* calibration on the first pulse of group 0 (24-28 ns)
* ------------------------------------------------------------------------------------------------
* slot scale from WIN's rise delay at this corner
tran 2p 28n 0 20p
let hv = 0.5*vecmax(v(wins))
meas tran cws_r WHEN v(wins)=hv RISE=1 from=24n to=28n
meas tran cwn_r WHEN v(win)=hv RISE=1 from=24n to=28n
let cal_bdr = cwn_r - cws_r
* 114.2 ps: this delay at tt; the power 0.67 gives the shaper's 0.75x at ss and 1.3x at ff_cold
let cal_sc = 0.8*exp(0.67*ln(cal_bdr/114.2e-12))
let slot_ps = 90*cal_sc
echo "slot_step_ps = $&slot_ps"
let hvs = hv
set hv = "$&hvs"
alterparam sc = $&cal_sc
alterparam ksc = 1
reset

* unit amplitude, peak time, and WIN's delays at the window's own width
tran 2p 28n 0 20p
meas tran cap MAX v(ant) from=24n to=27n
meas tran cam MIN v(ant) from=24n to=27n
let cal_ksc = 150e-3/(cap - cam)
let aq = 0.97*cap
meas tran cta WHEN v(ant)=aq RISE=1 from=24n to=27n
meas tran ctb WHEN v(ant)=aq FALL=1 from=24n to=27n
let cal_tpk = (cta + ctb)/2 - 25n
meas tran dws_r WHEN v(wins)=$hv RISE=1 from=24n to=28n
meas tran dwn_r WHEN v(win)=$hv RISE=1 from=24n to=28n
meas tran dws_f WHEN v(wins)=$hv FALL=1 from=24n to=28n
meas tran dwn_f WHEN v(win)=$hv FALL=1 from=24n to=28n
let cal_bdr = dwn_r - dws_r
let cal_bdf = dwn_f - dws_f
let bd_ps = 1e12*(cal_bdr + cal_bdf)/2
echo "win_path_ps = $&bd_ps"
let aqs = aq*cal_ksc
set aq = "$&aqs"
alterparam ksc = $&cal_ksc
alterparam tpk = $&cal_tpk
alterparam bdr = $&cal_bdr
alterparam bdf = $&cal_bdf

* spectral peak of the stand-in, from its first pulse
linearize v(ant)
set specwindow = none
fft v(ant)
let mag = mag(v(ant))
meas sp cfpk MAX_AT mag from=1e9 to=20e9
let fpk_ghz = cfpk*1e-9
echo "standin_fpk_ghz = $&fpk_ghz"

* ------------------------------------------------------------------------------------------------
* the five groups: WIN on the peak, 40 ps early, 40 ps late
* ------------------------------------------------------------------------------------------------
foreach k 0 1 2
  let offs = -40e-12*($k eq 1) + 40e-12*($k eq 2)
  alterparam woff = $&offs
  reset
  tran 2p 1.09u 0 20p
  * DET 200 ns after DRST rises (1 ns into the group)
  meas tran d0 FIND v(det) AT=221n
  meas tran d1 FIND v(det) AT=431n
  meas tran d2 FIND v(det) AT=641n
  meas tran d3 FIND v(det) AT=851n
  meas tran d4 FIND v(det) AT=1061n
  let st1 = 1000*(d0 - d1)
  let st2 = 1000*(d1 - d2)
  let st3 = 1000*(d2 - d3)
  let stm = min(min(st1, st2), st3)
  set sm_{$k} = "$&stm"
  if $k eq 0
    * the sample itself: Chold above its reset level (r) at the read of the 50 MHz group
    meas tran h0 FIND v(xdut.hold) AT=221n
    meas tran r0 FIND v(xdut.r) AT=221n
    * droop in the 400 MHz group, 101 to 201 ns after DRST
    meas tran dd0 FIND v(det) AT=751n
    meas tran ap0 MAX v(ant) from=24n to=27n
    meas tran am0 MIN v(ant) from=24n to=27n
    meas tran ap3 MAX v(ant) from=654n to=657n
    meas tran tpa WHEN v(ant)=$aq RISE=1 from=24n to=27n
    meas tran tpb WHEN v(ant)=$aq FALL=1 from=24n to=27n
    meas tran twr WHEN v(win)=$hv RISE=1 from=24n to=27n
    meas tran twf WHEN v(win)=$hv FALL=1 from=24n to=27n
    * supply current with TEST high and no pulse, and with TEST low (bias off)
    meas tran ion AVG i(vsup) from=1045n to=1065n
    meas tran ioff AVG i(vsup) from=1080n to=1090n
    let det_50 = 1000*d0
    let det_100 = 1000*d1
    let det_200 = 1000*d2
    let det_400 = 1000*d3
    let det_rest = 1000*d4
    let droop = 1000*(dd0 - d3)
    let pp_50 = 1000*(ap0 - am0)
    let apos_50 = 1000*ap0
    let apos_400 = 1000*ap3
    let hold_50 = 1000*(h0 - r0)
    let det_gain = (det_50 - det_rest)/apos_50
    let win_lead = 1e12*((tpa + tpb)/2 - twr)
    let win_lag = 1e12*(twf - (tpa + tpb)/2)
    let i_on = -1e6*ion
    let i_off = -1e6*ioff
    echo "det_50_mv = $&det_50"
    echo "det_100_mv = $&det_100"
    echo "det_200_mv = $&det_200"
    echo "det_400_mv = $&det_400"
    echo "det_rest_mv = $&det_rest"
    echo "step_1_mv = $&st1"
    echo "step_2_mv = $&st2"
    echo "step_3_mv = $&st3"
    echo "droop_mv_per_100ns = $&droop"
    echo "ant_pp_50_mv = $&pp_50"
    echo "apos_50_mv = $&apos_50"
    echo "apos_400_mv = $&apos_400"
    echo "hold_50_mv = $&hold_50"
    echo "det_gain = $&det_gain"
    echo "win_lead_ps = $&win_lead"
    echo "win_lag_ps = $&win_lag"
    echo "i_test1_ua = $&i_on"
    echo "i_test0_ua = $&i_off"
  end
end
echo "step_min_mv = $sm_0"
echo "step_min_early_mv = $sm_1"
echo "step_min_late_mv = $sm_2"
.endc
.end
