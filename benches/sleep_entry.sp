uwbtx sleep_entry bench: drivers' gate drive when EN falls inside a positive pulse
* ------------------------------------------------------------------------------------------------
* sleep_entry.sp             EN falling inside a positive pulse
* ------------------------------------------------------------------------------------------------
* Feeds sleep_entry (wrong_family_mv) at tt; prints right_family_mv, the same two for the pulse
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
.save v(xdut.pclk) v(en) v(vddv) v(xdut.xsh.gp1) v(xdut.xsh.gp2) v(xdut.xsh.gp3) v(xdut.xsh.gp4)
.save v(xdut.xsh.gn1) v(xdut.xsh.gn2) v(xdut.xsh.gn3) v(xdut.xsh.gn4)
.tran 50p 37n 0 50p
.control
run

* each family's largest driver gate drive (VDDV - gate for a PMOS, gate for an NMOS), 3 ns from
* each PCLK rise; (a + b + |a - b|) / 2 is the pointwise larger, since max() of a vector is its
* largest value
let dp1 = v(vddv) - v(xdut.xsh.gp1)
let dn2 = v(xdut.xsh.gn2)
let dp3 = v(vddv) - v(xdut.xsh.gp3)
let dn4 = v(xdut.xsh.gn4)
let dn1 = v(xdut.xsh.gn1)
let dp2 = v(vddv) - v(xdut.xsh.gp2)
let dn3 = v(xdut.xsh.gn3)
let dp4 = v(vddv) - v(xdut.xsh.gp4)
let right_a = (dp1 + dn2 + abs(dp1 - dn2)) / 2
let right_b = (dp3 + dn4 + abs(dp3 - dn4)) / 2
let right = (right_a + right_b + abs(right_a - right_b)) / 2
let wrong_a = (dn1 + dp2 + abs(dn1 - dp2)) / 2
let wrong_b = (dn3 + dp4 + abs(dn3 - dp4)) / 2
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

let wrong_family_mv = wrong_pk * 1e3
let right_family_mv = right_pk * 1e3
let wrong_family_ref_mv = wrong_ref * 1e3
let right_family_ref_mv = right_ref * 1e3
let en_lag_ps = (t_en_fall - t_pulse) * 1e12
echo "wrong_family_mv = $&wrong_family_mv"
echo "right_family_mv = $&right_family_mv"
echo "wrong_family_ref_mv = $&wrong_family_ref_mv"
echo "right_family_ref_mv = $&right_family_ref_mv"
echo "en_lag_ps = $&en_lag_ps"
.endc
.end
