blk_shunt: shunt bank alone, antenna pp at the four RATEQ settings
* ------------------------------------------------------------------------------------------------
* blk_shunt.sp                 shunt ratios from a stand-in pulse current
* ------------------------------------------------------------------------------------------------
* Block bench, not a sign-off row; the ratios' row is read on the whole macro's det bench.
* RATEQ steps 00, 01, 10, 11 and one pulse leaves at each setting. Prints the antenna pp and the
* three ratios at the corner's own pulse frequency, the same at 4.5, 5.75 and 7 GHz, and each
* switch's share of its leg from a 1 mA step into ANT with every leg on.
.include $ROOT/benches/sources.inc

* ---- device and antenna node ------------------------------------------------------------------
Xdut vdd 0 rateq0 rateq1 ant shunt
Xcctop ant 0 cparasitic c=20f
Xtap   ant 0 cparasitic c=5f
Xwire  ant 0 cparasitic c=15f

* ---- stand-in shaper: drivers into X, Cc to ANT ------------------------------------------------
* The bench current source stands for the four drivers: lobes +1.1 / -2.5 / +3.9 / -2.5 mA, 81 ps
* apart, 50 ps half-width, a spectral peak of 5.74 GHz at kf = 1 (the slots scale as 1/kf).
.param kf=1 ts={81p/kf} hw={50p/kf}
.param tp0=3n tp1=8n tp2=13n tp3=18n
.param a1=1.1m a2=-2.5m a3=3.9m a4=-2.5m
.param t1={0} t2={ts} t3={2*ts} t4={3*ts}
I1 0 x PWL(0 0 {tp0+t1-hw} 0 {tp0+t1} {a1} {tp0+t1+hw} 0 {tp1+t1-hw} 0 {tp1+t1} {a1} {tp1+t1+hw} 0
+ {tp2+t1-hw} 0 {tp2+t1} {a1} {tp2+t1+hw} 0 {tp3+t1-hw} 0 {tp3+t1} {a1} {tp3+t1+hw} 0)
I2 0 x PWL(0 0 {tp0+t2-hw} 0 {tp0+t2} {a2} {tp0+t2+hw} 0 {tp1+t2-hw} 0 {tp1+t2} {a2} {tp1+t2+hw} 0
+ {tp2+t2-hw} 0 {tp2+t2} {a2} {tp2+t2+hw} 0 {tp3+t2-hw} 0 {tp3+t2} {a2} {tp3+t2+hw} 0)
I3 0 x PWL(0 0 {tp0+t3-hw} 0 {tp0+t3} {a3} {tp0+t3+hw} 0 {tp1+t3-hw} 0 {tp1+t3} {a3} {tp1+t3+hw} 0
+ {tp2+t3-hw} 0 {tp2+t3} {a3} {tp2+t3+hw} 0 {tp3+t3-hw} 0 {tp3+t3} {a3} {tp3+t3+hw} 0)
I4 0 x PWL(0 0 {tp0+t4-hw} 0 {tp0+t4} {a4} {tp0+t4+hw} 0 {tp1+t4-hw} 0 {tp1+t4} {a4} {tp1+t4+hw} 0
+ {tp2+t4-hw} 0 {tp2+t4} {a4} {tp2+t4+hw} 0 {tp3+t4-hw} 0 {tp3+t4} {a4} {tp3+t4+hw} 0)

* X: divider Thevenin and the drivers' drains
Rx   x 0 3k
Xcx  x 0 cparasitic c=80f
* Cc: 2 pF, top plate on ANT
Xcc  ant x cap_cmim w=36.5u l=36.5u

* ---- RATEQ from clkdiv's output buffers --------------------------------------------------------
Vq0 q0s 0 PWL(0 0 5.5n 0 5.54n {vdd} 10.5n {vdd} 10.54n 0 15.5n 0 15.54n {vdd})
Xq0 q0s rateq0 vdd 0 pindrv
Vq1 q1s 0 PWL(0 0 10.5n 0 10.54n {vdd})
Xq1 q1s rateq1 vdd 0 pindrv

* ---- share step and corner sense ---------------------------------------------------------------
Ishare 0 ant PWL(0 0 21n 0 21.2n 1m)
Btemp tsense 0 V=temper

.control
save v(ant) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.en3) v(rateq0) v(vdd) v(tsense)

* The stand-in pulse follows the shaper's centre frequency at the corner: x0.75 at ss, x1.3 at
* ff_cold, x1.15 at ff_hot. The corner is read from the supply and the temperature.
op
let vsupply = v(vdd)
let tsense = v(tsense)
let kcorner = 1
if vsupply < 1.14
  let kcorner = 0.75
end
if vsupply > 1.26
  let kcorner = 1.15
  if tsense < 0
    let kcorner = 1.3
  end
end
set kc = "$&kcorner"

* Counters are shell variables: each run's vectors live in its own plot.
set run = 0
foreach k $kc 0.78261 1 1.21739
  alterparam kf = $k
  reset
  tran 1p 23n 0 2p
  meas tran a0 max v(ant) from=2.5n to=5n
  meas tran b0 min v(ant) from=2.5n to=5n
  meas tran a1 max v(ant) from=7.5n to=10n
  meas tran b1 min v(ant) from=7.5n to=10n
  meas tran a2 max v(ant) from=12.5n to=15n
  meas tran b2 min v(ant) from=12.5n to=15n
  meas tran a3 max v(ant) from=17.5n to=20n
  meas tran b3 min v(ant) from=17.5n to=20n
  let pp_50 = 1000*(a0-b0)
  let pp_100 = 1000*(a1-b1)
  let pp_200 = 1000*(a2-b2)
  let pp_400 = 1000*(a3-b3)
  let ratio_100 = pp_100/pp_50
  let ratio_200 = pp_200/pp_50
  let ratio_400 = pp_400/pp_50
  let e1 = 100*(ratio_100/0.70711 - 1)
  let e2 = 100*(ratio_200/0.5 - 1)
  let e3 = 100*(ratio_400/0.35355 - 1)
  let worst = max(max(abs(e1), abs(e2)), abs(e3))

  * corner's own pulse: full set, with the switch shares
  if $run = 0
    let fcentre = 5.74*$kc
    echo "fcentre_ghz = $&fcentre"
    echo "pp_50_mv = $&pp_50"
    echo "pp_100_mv = $&pp_100"
    echo "pp_200_mv = $&pp_200"
    echo "pp_400_mv = $&pp_400"
    echo "ratio_100 = $&ratio_100"
    echo "ratio_200 = $&ratio_200"
    echo "ratio_400 = $&ratio_400"
    echo "err_100_pct = $&e1"
    echo "err_200_pct = $&e2"
    echo "err_400_pct = $&e3"
    echo "ratio_err_pct = $&worst"
    meas tran vant find v(ant) at=22.8n
    meas tran vd1 find v(xdut.d1) at=22.8n
    meas tran vd2 find v(xdut.d2) at=22.8n
    meas tran vd3 find v(xdut.d3) at=22.8n
    let share_1 = 100*vd1/vant
    let share_2 = 100*vd2/vant
    let share_3 = 100*vd3/vant
    echo "share_1_pct = $&share_1"
    echo "share_2_pct = $&share_2"
    echo "share_3_pct = $&share_3"
    meas tran vref avg v(vdd) from=1n to=2n
    let v50 = vref/2
    let v90 = 0.9*vref
    meas tran tq when v(rateq0)=$&v50 rise=2
    meas tran ten when v(xdut.en3)=$&v90 rise=1
    let settle_11_ps = (ten - tq)*1e12
    echo "settle_11_ps = $&settle_11_ps"
  end

  * fixed centre frequencies, the same at every corner
  if $run = 1
    echo "ratio_100_f45 = $&ratio_100"
    echo "ratio_200_f45 = $&ratio_200"
    echo "ratio_400_f45 = $&ratio_400"
  end
  if $run = 2
    echo "pp_50_f575_mv = $&pp_50"
    echo "ratio_100_f575 = $&ratio_100"
    echo "ratio_200_f575 = $&ratio_200"
    echo "ratio_400_f575 = $&ratio_400"
  end
  if $run = 3
    echo "ratio_100_f70 = $&ratio_100"
    echo "ratio_200_f70 = $&ratio_200"
    echo "ratio_400_f70 = $&ratio_400"
  end
  let next = $run + 1
  set run = "$&next"
end
.endc
.end
