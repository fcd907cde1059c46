* blk_clkdiv: block bench of clkdiv alone (not a sign-off row). CLK 400 MHz and every input through
* pindrv; RSTN released; RATE walked through 00, 01, 10, 11 with PEN = 1, then PEN dropped in the middle
* of a PCLK pulse and raised again. Prints the PCLK period at each setting, the release delay (RSTN
* rising to PRE falling), the first PCLK rise after release, the CLK-to-PCLK delay, the number of PCLK
* (complete) pulses against the 39 the schedule should give, and the shortest PCLK high pulse seen (no runt).
* VDDV is the bench supply node vdd; PCLK carries 15 fF (shaper latch gate and delay chain), PRE 10 fF.
.include $ROOT/benches/sources.inc

Xdut vdd 0 clk rstn rate0 rate1 pen pclk pre clkdiv
Cpclk pclk 0 15f
Cpre pre 0 10f

* CLK rises at 1.25 + k x 2.5 ns
Vclk clkin 0 PULSE(0 {vdd} 1.25n 40p 40p 1.21n 2.5n)
Xdclk clkin clk vdd 0 pindrv
* RSTN rises at 10.3 ns: 1st CLK rise 11.25, release 13.75, first PCLK 16.25
Vrst rstin 0 PWL(0 0 10.3n 0 10.34n {vdd})
Xdrst rstin rstn vdd 0 pindrv
* RATE: 00 until 60 ns, 01 until 120 ns, 10 until 160 ns, then 11 (each loads at the next wrap)
Vr0 r0in 0 PWL(0 0 60n 0 60.04n {vdd} 120n {vdd} 120.04n 0 160n 0 160.04n {vdd})
Xdr0 r0in rate0 vdd 0 pindrv
Vr1 r1in 0 PWL(0 0 120n 0 120.04n {vdd})
Xdr1 r1in rate1 vdd 0 pindrv
* PEN: high, dropped at 201.5 ns (inside a /1 PCLK pulse), high again at 230 ns
Vpen penin 0 PWL(0 {vdd} 201.5n {vdd} 201.54n 0 230n 0 230.04n {vdd})
Xdpen penin pen vdd 0 pindrv

.control
save v(clk) v(rstn) v(pclk) v(pre) v(vdd)
tran 5p 250.8n 0 20p
meas tran vref avg v(vdd) from=1n to=9n
let hv = vref/2
* release
meas tran trst when v(rstn)=$&hv rise=1
meas tran tpre when v(pre)=$&hv fall=1
meas tran tp1 when v(pclk)=$&hv rise=1
let release_ns = (tpre-trst)*1e9
let first_pclk_ns = (tp1-tpre)*1e9
* periods, each well after its setting took effect
meas tran p8 trig v(pclk) val=$&hv rise=1 td=30n targ v(pclk) val=$&hv rise=2 td=30n
meas tran p4 trig v(pclk) val=$&hv rise=1 td=90n targ v(pclk) val=$&hv rise=2 td=90n
meas tran p2 trig v(pclk) val=$&hv rise=1 td=140n targ v(pclk) val=$&hv rise=2 td=140n
meas tran p1 trig v(pclk) val=$&hv rise=1 td=180n targ v(pclk) val=$&hv rise=2 td=180n
let period_50_ns = p8*1e9
let period_100_ns = p4*1e9
let period_200_ns = p2*1e9
let period_400_ns = p1*1e9
* CLK pin to PCLK, rising, at the /1 setting
meas tran tckp trig v(clk) val=$&hv rise=1 td=190n targ v(pclk) val=$&hv rise=1 td=190n
let clk_to_pclk_ps = tckp*1e12
* no pulse while PEN is low (loaded at the wrap at 213.75 ns, back at 233.75 ns)
meas tran pmax_pen0 max v(pclk) from=216n to=233n
let pclk_max_pen0_v = pmax_pen0
* count the pulses, then the shortest high pulse over all of them
let d = v(pclk) gt hv
let n = length(d)
let e = d[1,n-1] - d[0,n-2]
let falls = e lt -0.5
let pulses = mean(falls)*length(falls)
let k = 1
let wmin = 1
while k le pulses
  meas tran tr when v(pclk)=$&hv rise=$&k
  meas tran tf when v(pclk)=$&hv fall=$&k
  let w = tf - tr
  if w lt wmin
    let wmin = w
  end
  let k = k + 1
end
let min_high_ns = wmin*1e9
echo "release_ns = $&release_ns"
echo "first_pclk_ns = $&first_pclk_ns"
echo "period_50_ns = $&period_50_ns"
echo "period_100_ns = $&period_100_ns"
echo "period_200_ns = $&period_200_ns"
echo "period_400_ns = $&period_400_ns"
echo "clk_to_pclk_ps = $&clk_to_pclk_ps"
echo "pclk_max_pen0_v = $&pclk_max_pen0_v"
echo "pulses = $&pulses"
echo "min_high_ns = $&min_high_ns"
.endc
.end
