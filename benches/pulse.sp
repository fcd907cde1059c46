uwbtx pulse bench: 16-bit BPSK burst at the 50 MHz setting, from enable
* Measures the pulses at ANT of a fixed 16-bit BPSK burst at the 50 MHz setting (RATE = 00), from EN
* rising with VDDV discharged. The pattern's first bit is 1, the other polarity from the POL latch's
* reset state 0 (design review R2). scripts/pulse_post.tcl reads the table written here and prints
* pp_mv (smallest settled pulse), inband_pct, xcorr, bit_errors and fpeak_ghz.
* Feeds rows function_tt, function, pp_50, inband, inband_stretch, xcorr, pp_50_mc, inband_mc, xcorr_mc.
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice

Xdut vdd 0 clk en rate0 rate1 pen data test drst ant det vddv uwbtx

* bench clock 400 MHz (1.25 ns high, 40 ps edges); EN 10 ps after the 50% point of a CLK rise
Vclk clk_s 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
Xclk clk_s clk vdrv 0 pindrv
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd})
Xen en_s en vdrv 0 pindrv
* 50 MHz setting, normal mode, detector reset released
Vlo lo 0 0
Xr0 lo rate0 vdrv 0 pindrv
Xr1 lo rate1 vdrv 0 pindrv
Xte lo test vdrv 0 pindrv
Xdr lo drst vdrv 0 pindrv

* DATA and PEN from the pattern source (benches/patgen.v, 16'b1011001011100010) and a launch flip-flop
* clocked by the macro's inner pulse clock: each next bit is launched on the pulse-clock rise that fires
* the current one (design review R2); each through a pin driver
.model patgen_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/patgen_pulse.vvp"]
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
.save v(ant) v(xdut.pclk)
.tran 50p 360n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata pulse_ant.txt v(ant) v(xdut.pclk)
.endc
.end
