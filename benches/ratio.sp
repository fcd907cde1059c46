uwbtx ratio bench: ANT pp of a settled pulse at each setting, normal mode
* ------------------------------------------------------------------------------------------------
* ratio.sp                   pp ratios of the four settings
* ------------------------------------------------------------------------------------------------
* Feeds the project's rows ratio_100, ratio_200, ratio_400. TEST low, DATA 1, PEN_IN high from CLK
* fall 9; RATE_IN 00, then 01, 10, 11 on CLK falls 19, 25, 37, just after each setting's last
* pulse, as a user moves it (the sequencer holds PEN low 2 CLK around each change). Pulses fire on
* CLK rises 11 19 | 25 | 31 33 35 37 | 43 44 45 46; pp is read on each setting's last pulse, the
* first within 0.1% of the later ones at tt and ss_hot (design notes, benches 18).
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice
.include $ROOT/benches/macro.inc

* clock and enable
Vclk clk_s 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
Xclk clk_s clk vdrv 0 pinr
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd})
Xen en_s en vdrv 0 pinr
Vlo lo 0 0
Xte lo test vdrv 0 pinr

* controller: RATE 00, 01, 10, 11; DATA 1
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_ratio.vvp"]

.ic v(vddv)=0
.save v(ant)
.tran 50p 116n 0 50p
.control
run
* one CLK from each read pulse's firing rise, at 1 ns + 2.5 ns (n - 1)
let t1 = 1e-9 + 2.5e-9 * 18
let t2 = 1e-9 + 2.5e-9 * 24
let t3 = 1e-9 + 2.5e-9 * 36
let t4 = 1e-9 + 2.5e-9 * 45
let e1 = t1 + 2.5e-9
let e2 = t2 + 2.5e-9
let e3 = t3 + 2.5e-9
let e4 = t4 + 2.5e-9
meas tran pp1 pp v(ant) from=$&t1 to=$&e1
meas tran pp2 pp v(ant) from=$&t2 to=$&e2
meas tran pp3 pp v(ant) from=$&t3 to=$&e3
meas tran pp4 pp v(ant) from=$&t4 to=$&e4
let ant_pp_50_mv = pp1 * 1e3
let ant_pp_100_mv = pp2 * 1e3
let ant_pp_200_mv = pp3 * 1e3
let ant_pp_400_mv = pp4 * 1e3
let ratio_100 = pp2 / pp1
let ratio_200 = pp3 / pp1
let ratio_400 = pp4 / pp1
echo "ant_pp_50_mv = $&ant_pp_50_mv"
echo "ant_pp_100_mv = $&ant_pp_100_mv"
echo "ant_pp_200_mv = $&ant_pp_200_mv"
echo "ant_pp_400_mv = $&ant_pp_400_mv"
echo "ratio_100 = $&ratio_100"
echo "ratio_200 = $&ratio_200"
echo "ratio_400 = $&ratio_400"
.endc
.end
