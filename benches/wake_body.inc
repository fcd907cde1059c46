* Body of the wake benches (benches/wake.sp, benches/wake_warm.sp): the macro at the 50 MHz setting,
* EN rising 10 ps after the 50% point of a CLK rise, VDDV starting at {vddv0} (set by the deck),
* DATA high (positive pulses), 8 pulses and more. Writes time, v(ant), v(pclk), v(en) for
* scripts/wake_post.tcl.
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice

Xdut vdd 0 clk en rate0 rate1 pen data test drst ant det vddv uwbtx

Vclk clk_s 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
Xclk clk_s clk vdrv 0 pindrv
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd})
Xen en_s en vdrv 0 pindrv
Vhi hi 0 {vdd}
Vlo lo 0 0
Xr0 lo rate0 vdrv 0 pindrv
Xr1 lo rate1 vdrv 0 pindrv
Xte lo test vdrv 0 pindrv
Xdr lo drst vdrv 0 pindrv
Xpe hi pen vdrv 0 pindrv
Xda hi data vdrv 0 pindrv

.ic v(vddv)={vddv0}
.save v(ant) v(xdut.pclk) v(en)
.tran 50p 160n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wake_ant.txt v(ant) v(xdut.pclk) v(en)
.endc
