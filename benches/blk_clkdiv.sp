blk_clkdiv: clock divider alone, restart, burst counts and RATEQ timing
* ------------------------------------------------------------------------------------------------
* blk_clkdiv.sp                divider latency, counts, widths, RATEQ
* ------------------------------------------------------------------------------------------------
* Block bench, not a sign-off row. A 16-rise PEN window at each setting (00, 01, 10, 11), then
* RATE moved 11 -> 00 with PEN high. PEN and RATE are launched on the CLK fall.
* Prints L (CLK rises from the first rise that sees PEN high to the first PCLK rise), the PCLK
* count in each window, the PCLK high width, and RATEQ held through the burst and loaded after it.
.include $ROOT/benches/sources.inc

* ---- device and its loads ----------------------------------------------------------------------
Xdut vdd 0 clk rstn rate0 rate1 pen pclk pre rateq0 rateq1 clkdiv
Xwpclk pclk 0 cparasitic c=15f
Xwpre  pre  0 cparasitic c=10f
Xwq0   rateq0 0 cparasitic c=15f
Xwq1   rateq1 0 cparasitic c=15f
Xsn vdd 0 rateq0 rateq1 ant shunt

* ---- pins --------------------------------------------------------------------------------------
* CLK rises at 1.25 + k x 2.5 ns and falls at 2.5 + k x 2.5 ns
Vclk clkin 0 PULSE(0 {vdd} 1.25n 40p 40p 1.21n 2.5n)
Xdclk clkin clk vdrv 0 pindrv
* RSTN released at 10.3 ns
Vrst rstin 0 PWL(0 0 10.3n 0 10.34n {vdd})
Xdrst rstin rstn vdrv 0 pindrv

* PEN windows open at the falls 20, 67.5, 115, 162.5 ns, each for 16 rises; the last one stays
* open to 257.5 ns. RATE moves at 62.5, 110, 157.5 (PEN low) and 207.5 (PEN high, after the
* 400 MHz window's 16 rises).
Vpen penin 0 PWL(0 0 20n 0 20.04n {vdd} 60n {vdd} 60.04n 0 67.5n 0 67.54n {vdd} 107.5n {vdd} 107.54n 0
+ 115n 0 115.04n {vdd} 155n {vdd} 155.04n 0 162.5n 0 162.54n {vdd} 257.5n {vdd} 257.54n 0)
Xdpen penin pen vdrv 0 pindrv
Vr0 r0in 0 PWL(0 0 62.5n 0 62.54n {vdd} 110n {vdd} 110.04n 0 157.5n 0 157.54n {vdd} 207.5n {vdd} 207.54n 0)
Xdr0 r0in rate0 vdrv 0 pindrv
Vr1 r1in 0 PWL(0 0 110n 0 110.04n {vdd} 207.5n {vdd} 207.54n 0)
Xdr1 r1in rate1 vdrv 0 pindrv

* A digital bench: the default reltol holds the edges to a few ps and runs faster.
.options reltol=1e-3

.control
save v(clk) v(rstn) v(pen) v(pclk) v(pre) v(rateq0) v(rateq1) v(vdd)
tran 10p 262n 0 25p
meas tran vref avg v(vdd) from=1n to=9n
let hv = vref/2
let per = 2.5n

* release, and no pulse before PEN is sampled high
meas tran trst when v(rstn)=$&hv rise=1
meas tran tpre when v(pre)=$&hv fall=1
let release_ns = (tpre - trst)*1e9
meas tran pclk_idle max v(pclk) from=10n to=21n
echo "release_ns = $&release_ns"
echo "pclk_idle_max_v = $&pclk_idle"

* PCLK rises as a vector, for the counts
let hi = v(pclk) gt hv
let n = length(hi)
let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let tup = time[1,n-1]

* each window: the sampling rise, L and the count of PCLK rises over the next 16 rises
set names = ( 50 100 200 400 )
set b = 1
foreach name $names
  let tpen = 0
  let tsamp = 0
  let tfirst = 0
  meas tran tpen when v(pen)=$&hv rise=$b
  meas tran tsamp when v(clk)=$&hv rise=1 td=$&tpen
  meas tran tfirst when v(pclk)=$&hv rise=1 td=$&tsamp
  let lrises = (tfirst - tsamp)/per
  let l = floor(lrises + 0.5)
  let tend = tsamp + 16*per - 1n
  let inwin = up * (tup gt tsamp) * (tup lt tend)
  let count = mean(inwin)*length(inwin)
  let ckp = (tfirst - tsamp - l*per)*1e12
  echo "l_$name = $&l"
  echo "count_$name = $&count"
  echo "clk_to_pclk_ps_$name = $&ckp"
  let bn = $b + 1
  set b = "$&bn"
end

* RATE 11 -> 00 with PEN high: RATEQ holds and the pulses keep the 400 MHz spacing
meas tran rqmin0 min v(rateq0) from=208n to=257n
meas tran rqmin1 min v(rateq1) from=208n to=257n
let rateq_min_in_burst_v = rqmin0
if rqmin1 lt rateq_min_in_burst_v
  let rateq_min_in_burst_v = rqmin1
end
let inb = up * (tup gt 208n) * (tup lt 257.5n)
let count_after_change = mean(inb)*length(inb)
echo "rateq_min_in_burst_v = $&rateq_min_in_burst_v"
echo "count_after_change = $&count_after_change"

* PEN low: the burst ends with a whole pulse, none after
meas tran tpenlow when v(pen)=$&hv fall=4
let tquiet = tpenlow + 3n
meas tran pclk_after max v(pclk) from=$&tquiet to=262n
echo "pclk_after_pen_max_v = $&pclk_after"

* PEN low: RATEQ takes the new code on the next CLK rise
meas tran tq1 when v(rateq1)=$&hv fall=1 td=$&tpenlow
let rq_load_after_pen_ns = (tq1 - tpenlow)*1e9
echo "rq_load_after_pen_ns = $&rq_load_after_pen_ns"

* high width of every pulse
let pulses = mean(up)*length(up)
let k = 1
let wmin = 1
let wmax = 0
while k le pulses
  let tr = 0
  let tf = 0
  meas tran tr when v(pclk)=$&hv rise=$&k
  meas tran tf when v(pclk)=$&hv fall=$&k
  let w = tf - tr
  if w lt wmin
    let wmin = w
  end
  if w gt wmax
    let wmax = w
  end
  let k = k + 1
end
let width_min_ns = wmin*1e9
let width_max_ns = wmax*1e9
echo "pulses = $&pulses"
echo "width_min_ns = $&width_min_ns"
echo "width_max_ns = $&width_max_ns"
.endc
.end
