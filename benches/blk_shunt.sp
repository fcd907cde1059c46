* blk_shunt: shunt bank alone; pp at ANT at each RATE code from a stand-in shaper current
* The shaper is replaced by an ideal current into ANT (bench only): four triangular slots 90 ps apart,
* peaks +1.1 / -2.5 / +3.9 / -2.5 mA (architecture "drive current"), one pulse every 5 ns.
* RATE steps 00 -> 01 -> 10 -> 11 at 0.5 / 5.5 / 10.5 / 15.5 ns through pin drivers; pulses at 3 / 8 / 13 / 18 ns.
* ANT: antenna and pad from sources.inc, plus 20 fF for Cc's top plate and wire.
.include $ROOT/benches/sources.inc

Xdut vdd 0 rate0 rate1 ant shunt
Ccc ant 0 20f

* stand-in shaper current: shape in volts = mA, repeated every per; kslot stretches the slots (1 = 5.4 GHz)
.param kslot=1 t0=3n ts={90p*kslot} tb={80p*kslot} per=5n
Vsh shp 0 PWL(0 0 {t0-tb} 0 {t0} 1.1 {t0+ts} -2.5 {t0+2*ts} 3.9 {t0+3*ts} -2.5 {t0+3*ts+tb} 0 {per} 0) r=0
Gsh 0 ant shp 0 1m

* RATE0: 0 1 0 1, RATE1: 0 0 1 1
Vr0 r0s 0 PWL(0 0 5.5n 0 5.54n {vdd} 10.5n {vdd} 10.54n 0 15.5n 0 15.54n {vdd})
Xr0 r0s rate0 vdd 0 pindrv
Vr1 r1s 0 PWL(0 0 10.5n 0 10.54n {vdd})
Xr1 r1s rate1 vdd 0 pindrv

.options method=gear reltol=1e-4
.tran 1p 20n 0 2p
.save v(ant)
.control
run
meas tran a0 MAX v(ant) from=2n to=5n
meas tran b0 MIN v(ant) from=2n to=5n
meas tran a1 MAX v(ant) from=7n to=10n
meas tran b1 MIN v(ant) from=7n to=10n
meas tran a2 MAX v(ant) from=12n to=15n
meas tran b2 MIN v(ant) from=12n to=15n
meas tran a3 MAX v(ant) from=17n to=20n
meas tran b3 MIN v(ant) from=17n to=20n
let pp_50 = 1000*(a0-b0)
let pp_100 = 1000*(a1-b1)
let pp_200 = 1000*(a2-b2)
let pp_400 = 1000*(a3-b3)
let ratio_100 = pp_100/pp_50
let ratio_200 = pp_200/pp_50
let ratio_400 = pp_400/pp_50
* worst error of the three ratios against 1/sqrt(PRF/50 MHz), in percent
let e1 = abs(ratio_100/0.70711 - 1)
let e2 = abs(ratio_200/0.5 - 1)
let e3 = abs(ratio_400/0.35355 - 1)
let err = 100*max(max(e1, e2), e3)
echo "pp_50_mv = $&pp_50"
echo "pp_100_mv = $&pp_100"
echo "pp_200_mv = $&pp_200"
echo "pp_400_mv = $&pp_400"
echo "ratio_100 = $&ratio_100"
echo "ratio_200 = $&ratio_200"
echo "ratio_400 = $&ratio_400"
echo "ratio_err_pct = $&err"
let apos_50 = 1000*a0
echo "apos_50_mv = $&apos_50"
.endc
.end
