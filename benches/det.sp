uwbtx det bench: detector output across the four settings, driven by the sequencer
* The macro in test mode (TEST = 1) with the sequencer rtl/seq.sv (Icarus through d_cosim, reset by the
* macro's RSTN, each output through a kit buffer on VDDV) stepping 50 -> 100 -> 200 -> 400 MHz, 8 pulses
* each, DRST before the first, SMPL the same 80 CLK after DRST at every setting (design review R1).
* DATA is held at the inverted polarity (0): test mode must force the positive pulse (second review of
* the plan, case 1). Reads DET at each SMPL rise and prints DET per setting, the ANT peak to peak per
* setting and its ratios to the 50 MHz one (R6), and step_min_mv, the smallest fall of DET from one
* setting to the next (negative if DET rises). Feeds row det_step (step_min_mv).
.include $ROOT/benches/sources.inc
.include $ROOT/cells/uwbtx.spice

Xdut vdd 0 clk en rate0 rate1 pen data test drst ant det vddv uwbtx

Vclk clk_s 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
Xclk clk_s clk vdrv 0 pindrv
Ven en_s 0 pwl(0 0 3.51n 0 3.55n {vdd})
Xen en_s en vdrv 0 pindrv
Vhi hi 0 {vdd}
Vlo lo 0 0
Xte hi test vdrv 0 pindrv
Xda lo data vdrv 0 pindrv

* the sequencer: inputs CLK RSTN TEST RATE_IN[1:0] PEN_IN, outputs RATE[1:0] PEN DRST SMPL
.model seq_m d_cosim simulation="ivlng" sim_args=["$ROOT/build/vvp/seq.vvp"]
.model to_d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_a dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
Aadc [clk xdut.rstn test lo lo lo] [d_clk d_rstn d_test d_ri1 d_ri0 d_pi] to_d
Aseq [d_clk d_rstn d_test d_ri1 d_ri0 d_pi] [d_r1 d_r0 d_pen d_drst d_smpl] seq_m
Adac [d_r1 d_r0 d_pen d_drst] [r1_a r0_a pen_a drst_a] to_a
Adsm [d_smpl] [smpl] to_a
Xb1 rate1 r1_a vddv 0 sg13g2_buf_1
Xb0 rate0 r0_a vddv 0 sg13g2_buf_1
Xbp pen pen_a vddv 0 sg13g2_buf_1
Xbd drst drst_a vddv 0 sg13g2_buf_1

.ic v(vddv)=0
.save v(ant) v(det) v(smpl)
.tran 50p 880n 0 50p
.control
run
meas tran ts1 when v(smpl)=0.6 rise=1
meas tran ts2 when v(smpl)=0.6 rise=2
meas tran ts3 when v(smpl)=0.6 rise=3
meas tran ts4 when v(smpl)=0.6 rise=4
meas tran det1 find v(det) at=$&ts1
meas tran det2 find v(det) at=$&ts2
meas tran det3 find v(det) at=$&ts3
meas tran det4 find v(det) at=$&ts4
* ANT over each setting's pulses: the 200 ns before its SMPL
let ta1 = ts1 - 200e-9
meas tran pp1 pp v(ant) from=$&ta1 to=$&ts1
let ta2 = ts2 - 200e-9
meas tran pp2 pp v(ant) from=$&ta2 to=$&ts2
let ta3 = ts3 - 200e-9
meas tran pp3 pp v(ant) from=$&ta3 to=$&ts3
let ta4 = ts4 - 200e-9
meas tran pp4 pp v(ant) from=$&ta4 to=$&ts4
let det_50_mv = det1 * 1e3
let det_100_mv = det2 * 1e3
let det_200_mv = det3 * 1e3
let det_400_mv = det4 * 1e3
let s1 = (det1 - det2) * 1e3
let s2 = (det2 - det3) * 1e3
let s3 = (det3 - det4) * 1e3
let step_min_mv = s1
if s2 < step_min_mv
  let step_min_mv = s2
end
if s3 < step_min_mv
  let step_min_mv = s3
end
let ant_pp_50_mv = pp1 * 1e3
let ant_pp_100_mv = pp2 * 1e3
let ant_pp_200_mv = pp3 * 1e3
let ant_pp_400_mv = pp4 * 1e3
let ratio_100 = pp2 / pp1
let ratio_200 = pp3 / pp1
let ratio_400 = pp4 / pp1
echo "det_50_mv = $&det_50_mv"
echo "det_100_mv = $&det_100_mv"
echo "det_200_mv = $&det_200_mv"
echo "det_400_mv = $&det_400_mv"
echo "ant_pp_50_mv = $&ant_pp_50_mv"
echo "ant_pp_100_mv = $&ant_pp_100_mv"
echo "ant_pp_200_mv = $&ant_pp_200_mv"
echo "ant_pp_400_mv = $&ant_pp_400_mv"
echo "ratio_100 = $&ratio_100"
echo "ratio_200 = $&ratio_200"
echo "ratio_400 = $&ratio_400"
echo "step_min_mv = $&step_min_mv"
.endc
.end
