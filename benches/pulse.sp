uwbtx pulse bench: 6-bit BPSK burst at the 50 MHz setting
* ------------------------------------------------------------------------------------------------
* pulse.sp                   BPSK burst at 50 MHz, from enable
* ------------------------------------------------------------------------------------------------
* Feeds function_tt, function, pp_50, inband, inband_stretch, xcorr, pp_50_mc, inband_mc, xcorr_mc;
* prints the drivers' peak currents beside them.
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
.save @n.xdut.xsh.xd1.xmp.nsg13_lv_pmos[ids] @n.xdut.xsh.xd2.xmp.nsg13_lv_pmos[ids]
.save @n.xdut.xsh.xd3.xmp.nsg13_lv_pmos[ids] @n.xdut.xsh.xd4.xmp.nsg13_lv_pmos[ids]
.save @n.xdut.xsh.xd1.xmn.nsg13_lv_nmos[ids] @n.xdut.xsh.xd2.xmn.nsg13_lv_nmos[ids]
.save @n.xdut.xsh.xd3.xmn.nsg13_lv_nmos[ids] @n.xdut.xsh.xd4.xmn.nsg13_lv_nmos[ids]
.tran 50p 150n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata pulse_ant.txt v(ant) v(xdut.pclk)

* drivers' peak currents over the last two pulses (bits 1 then 0)
meas tran ta when v(xdut.pclk)=0.6 rise=5
let tb = ta + 22e-9
let ap1 = abs(@n.xdut.xsh.xd1.xmp.nsg13_lv_pmos[ids])
meas tran ip1 max ap1 from=$&ta to=$&tb
let ap2 = abs(@n.xdut.xsh.xd2.xmp.nsg13_lv_pmos[ids])
meas tran ip2 max ap2 from=$&ta to=$&tb
let ap3 = abs(@n.xdut.xsh.xd3.xmp.nsg13_lv_pmos[ids])
meas tran ip3 max ap3 from=$&ta to=$&tb
let ap4 = abs(@n.xdut.xsh.xd4.xmp.nsg13_lv_pmos[ids])
meas tran ip4 max ap4 from=$&ta to=$&tb
let an1 = abs(@n.xdut.xsh.xd1.xmn.nsg13_lv_nmos[ids])
meas tran in1 max an1 from=$&ta to=$&tb
let an2 = abs(@n.xdut.xsh.xd2.xmn.nsg13_lv_nmos[ids])
meas tran in2 max an2 from=$&ta to=$&tb
let an3 = abs(@n.xdut.xsh.xd3.xmn.nsg13_lv_nmos[ids])
meas tran in3 max an3 from=$&ta to=$&tb
let an4 = abs(@n.xdut.xsh.xd4.xmn.nsg13_lv_nmos[ids])
meas tran in4 max an4 from=$&ta to=$&tb
let drv_p_ma = 1e3 * ip1
foreach v ip2 ip3 ip4
  if 1e3 * $v > drv_p_ma
    let drv_p_ma = 1e3 * $v
  end
end
let drv_n_ma = 1e3 * in1
foreach v in2 in3 in4
  if 1e3 * $v > drv_n_ma
    let drv_n_ma = 1e3 * $v
  end
end
echo "drv_p_ma = $&drv_p_ma"
echo "drv_n_ma = $&drv_n_ma"
.endc
.end
