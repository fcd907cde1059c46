* ------------------------------------------------------------------------------------------------
* wake_body.inc              wake benches' body: 50 MHz from enable
* ------------------------------------------------------------------------------------------------
* VDDV starts at {vddv0}, set by the deck. EN rises 10 ps after a CLK rise's 50% point; PEN_IN and
* DATA are high before it. Writes time, v(ant), v(pclk), v(en) for scripts/wake_post.tcl.
* Starts from a transient (uic): VDD and the pin drivers' rail at their values, VDDV at {vddv0},
* every other node at 0; with EN low every flop is held in reset and the macro settles before EN
* rises (design review W6: ngspice's operating point at ss_cold needed its transient fallback).
* The header's gate starts at 0 V too, so the header conducts until EN's inverter and the gate
* resistor turn it off, and VDDV is partly charged when EN rises. This is not the sleeping state.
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

* controller: RATE 00, PEN_IN high from the first CLK fall, DATA 1
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_wake.vvp"]

.ic v(vddv)={vddv0} v(vsup)={vdd} v(vbond)={vdd} v(vdd)={vdd} v(vdrv)={vdd}
.save v(ant) v(xdut.pclk) v(en)
.tran 50p 103n 0 50p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata wake_ant.txt v(ant) v(xdut.pclk) v(en)
.endc
