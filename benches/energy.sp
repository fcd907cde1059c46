uwbtx energy bench: energy per pulse at the 400 MHz setting, detector off
* Measures the energy that the whole macro draws from its supply (Vsup, behind the bond wire) over
* 32 settled pulses at the 400 MHz setting (RATE = 11), BPSK data, TEST = 0 so the detector is off,
* divided by 32. Pin drivers sit on their own supply (vdrv) and are not counted.
* Feeds row energy (pj_per_pulse).
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice

Xdut vdd 0 clk en rate0 rate1 pen data test drst ant det vddv uwbtx

Vclk clk_s 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
Xclk clk_s clk vdrv 0 pindrv
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd})
Xen en_s en vdrv 0 pindrv
Vhi hi 0 {vdd}
Vlo lo 0 0
Xr0 hi rate0 vdrv 0 pindrv
Xr1 hi rate1 vdrv 0 pindrv
Xte lo test vdrv 0 pindrv
Xdr lo drst vdrv 0 pindrv

* DATA and PEN from the pattern source (48 bits) and a launch flip-flop clocked by the macro's inner
* pulse clock, as in the pulse bench
.model patgen_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/patgen_energy.vvp"]
.model to_d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_a dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
Apclk [xdut.pclk] [d_pclk] to_d
Apat [d_pclk] [d_nextb d_pen] patgen_m
Adac [d_nextb d_pen] [nextb_s pen_s] to_a
* launch flip-flop: takes the next bit on the pulse-clock rise; reset before the burst (Q_N = 1)
Vlrst lrst 0 pwl(0 0 1n 0 1.04n {vdd})
Xlaunch lq data_s xdut.pclk nextb_s lrst vdrv 0 sg13g2_dfrbp_1
Xda data_s data vdrv 0 pindrv
Xpe pen_s pen vdrv 0 pindrv

.ic v(vddv)=0
.save v(xdut.pclk) v(vsup) i(vsup)
.tran 50p 150n 0 50p
.control
run
* pulses 9 .. 40: from the 9th pulse-clock rise to the 41st
meas tran t_a when v(xdut.pclk)=0.6 rise=9
meas tran t_b when v(xdut.pclk)=0.6 rise=41
let p_sup = -v(vsup) * i(vsup)
meas tran e_sup integ p_sup from=$&t_a to=$&t_b
let pj_per_pulse = e_sup / 32 * 1e12
echo "pj_per_pulse = $&pj_per_pulse"
.endc
.end
