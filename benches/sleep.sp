uwbtx sleep bench: supply current in power-down, bench clock stopped
* ------------------------------------------------------------------------------------------------
* sleep.sp                   power-down current, clock stopped
* ------------------------------------------------------------------------------------------------
* Feeds sleep (i_ua) at ff_hot: Vsup's current averaged over the last 200 ns of a 400 ns transient
* (not .op). EN and CLK low; every other pin high, where the input gates leak most.
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice
.include $ROOT/benches/macro.inc

* pins
Vhi hi 0 {vdd}
Vlo lo 0 0
Xclk lo clk vdrv 0 pinr
Xen lo en vdrv 0 pinr
Xte hi test vdrv 0 pinr

* controller idle: RATE_IN 11 and DATA high; PEN_IN reaches only the sequencer
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_sleep.vvp"]

.save v(vddv) i(vsup)
.tran 100p 400n
.control
run
meas tran i_avg avg i(vsup) from=200n to=400n
meas tran vddv_end find v(vddv) at=400n
let i_ua = -i_avg * 1e6
let vddv_mv = vddv_end * 1e3
echo "i_ua = $&i_ua"
echo "vddv_mv = $&vddv_mv"
.endc
.end
