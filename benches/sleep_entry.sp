uwbtx sleep_entry bench: drivers' current when EN falls inside a positive pulse
* ------------------------------------------------------------------------------------------------
* sleep_entry.sp             EN falling inside a positive pulse
* ------------------------------------------------------------------------------------------------
* Feeds sleep_entry (wrong_family_ma) at tt; prints right_family_ma, the same two for the pulse
* before (EN high), and en_lag_ps. 50 MHz, DATA 1: positive pulses, P1 N2 P3 N4. EN falls 100 ps
* after the second pulse's PCLK rise, at 33.78 ns at tt as in the wake bench.
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice
.include $ROOT/benches/macro.inc

* clock and enable
.param t_off = 33.878n
Vclk clk_s 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
Xclk clk_s clk vdrv 0 pinr
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd} {t_off - 20p} {vdd} {t_off + 20p} 0)
Xen en_s en vdrv 0 pinr
Vlo lo 0 0
Xte lo test vdrv 0 pinr

* controller: RATE 00, PEN_IN high from the first CLK fall, DATA 1
.model bench_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/bench_wake.vvp"]

.ic v(vddv)=0
.save v(xdut.pclk) v(en)
.save @n.xdut.xsh.xd1.xmp.nsg13_lv_pmos[ids] @n.xdut.xsh.xd2.xmp.nsg13_lv_pmos[ids]
.save @n.xdut.xsh.xd3.xmp.nsg13_lv_pmos[ids] @n.xdut.xsh.xd4.xmp.nsg13_lv_pmos[ids]
.save @n.xdut.xsh.xd1.xmn.nsg13_lv_nmos[ids] @n.xdut.xsh.xd2.xmn.nsg13_lv_nmos[ids]
.save @n.xdut.xsh.xd3.xmn.nsg13_lv_nmos[ids] @n.xdut.xsh.xd4.xmn.nsg13_lv_nmos[ids]
.tran 50p 37n 0 50p
.control
run

* each family's largest driver current, 3 ns from each PCLK rise; (a + b + |a - b|) / 2 is the
* pointwise larger, since max() of a vector is its largest value
let ip1 = abs(@n.xdut.xsh.xd1.xmp.nsg13_lv_pmos[ids])
let in2 = abs(@n.xdut.xsh.xd2.xmn.nsg13_lv_nmos[ids])
let ip3 = abs(@n.xdut.xsh.xd3.xmp.nsg13_lv_pmos[ids])
let in4 = abs(@n.xdut.xsh.xd4.xmn.nsg13_lv_nmos[ids])
let in1 = abs(@n.xdut.xsh.xd1.xmn.nsg13_lv_nmos[ids])
let ip2 = abs(@n.xdut.xsh.xd2.xmp.nsg13_lv_pmos[ids])
let in3 = abs(@n.xdut.xsh.xd3.xmn.nsg13_lv_nmos[ids])
let ip4 = abs(@n.xdut.xsh.xd4.xmp.nsg13_lv_pmos[ids])
let right_a = (ip1 + in2 + abs(ip1 - in2)) / 2
let right_b = (ip3 + in4 + abs(ip3 - in4)) / 2
let right = (right_a + right_b + abs(right_a - right_b)) / 2
let wrong_a = (in1 + ip2 + abs(in1 - ip2)) / 2
let wrong_b = (in3 + ip4 + abs(in3 - ip4)) / 2
let wrong = (wrong_a + wrong_b + abs(wrong_a - wrong_b)) / 2

* pulse before, EN high
meas tran t_ref when v(xdut.pclk)=0.6 rise=1
let t_ref_end = t_ref + 3e-9
meas tran right_ref max right from=$&t_ref to=$&t_ref_end
meas tran wrong_ref max wrong from=$&t_ref to=$&t_ref_end

* pulse at sleep entry
meas tran t_pulse when v(xdut.pclk)=0.6 rise=2
meas tran t_en_fall when v(en)=0.6 fall=1
let t_end = t_pulse + 3e-9
meas tran right_pk max right from=$&t_pulse to=$&t_end
meas tran wrong_pk max wrong from=$&t_pulse to=$&t_end

let wrong_family_ma = wrong_pk * 1e3
let right_family_ma = right_pk * 1e3
let wrong_family_ref_ma = wrong_ref * 1e3
let right_family_ref_ma = right_ref * 1e3
let en_lag_ps = (t_en_fall - t_pulse) * 1e12
echo "wrong_family_ma = $&wrong_family_ma"
echo "right_family_ma = $&right_family_ma"
echo "wrong_family_ref_ma = $&wrong_family_ref_ma"
echo "right_family_ref_ma = $&right_family_ref_ma"
echo "en_lag_ps = $&en_lag_ps"
.endc
.end
