uwbtx det bench: detector output across the four settings
* ------------------------------------------------------------------------------------------------
* det.sp                     test-mode detector at the DET pin
* ------------------------------------------------------------------------------------------------
* Feeds det_step (step_min_mv); prints DET and ANT pp per setting (ratios: ratio bench).
* TEST rises on CLK fall 10; DET is read at the 73rd, 114th, 141st and 161st CLK rise after it,
* for 50/100/200/400 MHz (README, pins and timing). DATA is held at the inverted polarity.
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice
.include $ROOT/benches/macro.inc

* clock and enable
Vclk clk_s 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
Xclk clk_s clk vdrv 0 pinr
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd})
Xen en_s en vdrv 0 pinr

* test mode from CLK fall 10 (24.75 ns)
Vte te_s 0 pwl(0 0 24.75n 0 24.79n {vdd})
Xte te_s test vdrv 0 pinr

* controller idle: RATE_IN 00, PEN_IN and DATA low
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_det.vvp"]

.ic v(vddv)=0
.save v(ant) v(det)
.tran 50p 428n 0 50p
.control
run
* read instants: CLK rise 10 + 73, 114, 141, 161, at 1 ns + 2.5 ns (n - 1)
let ts1 = 1e-9 + 2.5e-9 * 82
let ts2 = ts1 + 41 * 2.5e-9
let ts3 = ts2 + 27 * 2.5e-9
let ts4 = ts3 + 20 * 2.5e-9
meas tran det1 find v(det) at=$&ts1
meas tran det2 find v(det) at=$&ts2
meas tran det3 find v(det) at=$&ts3
meas tran det4 find v(det) at=$&ts4
* ANT over each setting's own frame: the 9 + 7N CLK before its read, N the divide ratio
let ta1 = ts1 - 65 * 2.5e-9
meas tran pp1 pp v(ant) from=$&ta1 to=$&ts1
let ta2 = ts2 - 37 * 2.5e-9
meas tran pp2 pp v(ant) from=$&ta2 to=$&ts2
let ta3 = ts3 - 23 * 2.5e-9
meas tran pp3 pp v(ant) from=$&ta3 to=$&ts3
let ta4 = ts4 - 16 * 2.5e-9
meas tran pp4 pp v(ant) from=$&ta4 to=$&ts4
let det_50_mv = det1 * 1e3
let det_100_mv = det2 * 1e3
let det_200_mv = det3 * 1e3
let det_400_mv = det4 * 1e3
let s1 = (det1 - det2) * 1e3
let s2 = (det2 - det3) * 1e3
let s3 = (det3 - det4) * 1e3
let step_min_mv = s1
if s2 < step_min_mv
  let step_min_mv = s2
end
if s3 < step_min_mv
  let step_min_mv = s3
end
let ant_pp_50_mv = pp1 * 1e3
let ant_pp_100_mv = pp2 * 1e3
let ant_pp_200_mv = pp3 * 1e3
let ant_pp_400_mv = pp4 * 1e3
echo "det_50_mv = $&det_50_mv"
echo "det_100_mv = $&det_100_mv"
echo "det_200_mv = $&det_200_mv"
echo "det_400_mv = $&det_400_mv"
echo "ant_pp_50_mv = $&ant_pp_50_mv"
echo "ant_pp_100_mv = $&ant_pp_100_mv"
echo "ant_pp_200_mv = $&ant_pp_200_mv"
echo "ant_pp_400_mv = $&ant_pp_400_mv"
echo "step_min_mv = $&step_min_mv"
.endc
.end
