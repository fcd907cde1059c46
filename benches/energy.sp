uwbtx energy bench: energy per pulse at the 400 MHz setting, detector off
* ------------------------------------------------------------------------------------------------
* energy.sp                  supply energy per pulse at 400 MHz
* ------------------------------------------------------------------------------------------------
* Feeds energy (pj_per_pulse): Vsup's energy over 16 settled pulses, divided by 16. TEST low, so
* the detector is off; the pins have sources of their own and are not counted.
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

* controller: RATE 11, 24 bits
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_energy.vvp"]

.ic v(vddv)=0
.save v(xdut.pclk) v(vsup) i(vsup)
.tran 50p 95n 0 50p
.control
run
* pulses 7 .. 22 of 24
meas tran t_a when v(xdut.pclk)=0.6 rise=7
meas tran t_b when v(xdut.pclk)=0.6 rise=23
let p_sup = -v(vsup) * i(vsup)
meas tran e_sup integ p_sup from=$&t_a to=$&t_b
let pj_per_pulse = e_sup / 16 * 1e12
echo "pj_per_pulse = $&pj_per_pulse"
.endc
.end
