uwbtx idle_noclk bench: supply current awake with the bench clock stopped
* ------------------------------------------------------------------------------------------------
* idle_noclk.sp              awake current, clock stopped
* ------------------------------------------------------------------------------------------------
* Feeds idle_noclk (i_idle_ua) at tt and ff_hot: Vsup's current averaged over 100-200 ns after EN
* rises with CLK held low (a transient, not .op). Then four CLK rises release PRE, and i_awake_ua
* is the same average 30-50 ns after the last CLK fall, the awake static draw without the pre-bias.
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice
.include $ROOT/benches/macro.inc

* clock: low until 203.53 ns (200 ns after EN), then four rises
.param t_ck = 203.53n
Vclk clk_s 0 pwl(0 0 {t_ck} 0
+ {t_ck + 40p} {vdd} {t_ck + 1.25n} {vdd} {t_ck + 1.29n} 0 {t_ck + 2.5n} 0
+ {t_ck + 2.54n} {vdd} {t_ck + 3.75n} {vdd} {t_ck + 3.79n} 0 {t_ck + 5n} 0
+ {t_ck + 5.04n} {vdd} {t_ck + 6.25n} {vdd} {t_ck + 6.29n} 0 {t_ck + 7.5n} 0
+ {t_ck + 7.54n} {vdd} {t_ck + 8.75n} {vdd} {t_ck + 8.79n} 0)
Xclk clk_s clk vdrv 0 pinr
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd})
Xen en_s en vdrv 0 pinr
Vlo lo 0 0
Xte lo test vdrv 0 pinr

* controller idle: RATE_IN 00, PEN_IN and DATA low, so the four rises fire no pulse
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_det.vvp"]

.ic v(vddv)=0
.save v(vddv) i(vsup)
.tran 100p 263n
.control
run
* EN at 3.53 ns, last CLK fall at 212.32 ns
meas tran i_idle avg i(vsup) from=103.53n to=203.53n
meas tran vddv_idle find v(vddv) at=203.53n
meas tran i_awake avg i(vsup) from=242.32n to=262.32n
let i_idle_ua = -i_idle * 1e6
let i_awake_ua = -i_awake * 1e6
let vddv_mv = vddv_idle * 1e3
echo "i_idle_ua = $&i_idle_ua"
echo "i_awake_ua = $&i_awake_ua"
echo "vddv_mv = $&vddv_mv"
.endc
.end
