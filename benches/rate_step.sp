uwbtx rate_step bench: RATE moved from 400 to 50 MHz with PEN high
* ------------------------------------------------------------------------------------------------
* rate_step.sp               rate change during a burst
* ------------------------------------------------------------------------------------------------
* Feeds the project's row rate_step (pp_over_ratio) at tt and ss_hot. RATE_IN moves on CLK fall 20
* with PEN_IN held high; DATA stays 1. scripts/rate_step_post.tcl measures.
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

* controller: RATE 11, then 00 on fall 20
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_rate_step.vvp"]

.ic v(vddv)=0
.save v(ant) v(xdut.pclk)
.tran 50p 112n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata rate_step_ant.txt v(ant) v(xdut.pclk)
.endc
.end
