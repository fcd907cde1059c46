uwbtx pulse bench: 6-bit BPSK burst at the 50 MHz setting
* ------------------------------------------------------------------------------------------------
* pulse.sp                   BPSK burst at 50 MHz, from enable
* ------------------------------------------------------------------------------------------------
* Feeds function_tt, function, pp_50, inband, inband_stretch, xcorr, pp_50_mc, inband_mc, xcorr_mc.
* The drivers' peak currents come from the shaper's block bench: the drawn core's extracted
* devices carry no names to probe.
* Pattern 100110 (build/vvp/bench_pulse.vvp); its first bit is not the POL flop's reset state.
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

* controller: RATE 00, PEN_IN and DATA on CLK falls
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_pulse.vvp"]

.ic v(vddv)=0
.save v(ant) v(xdut.pclk)
.tran 50p 150n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata pulse_ant.txt v(ant) v(xdut.pclk)
.endc
.end
