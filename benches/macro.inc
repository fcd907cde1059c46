* ------------------------------------------------------------------------------------------------
* macro.inc                  the product at its pins, with its controller
* ------------------------------------------------------------------------------------------------
* Pins: clk en test (the deck's), rate_in0 rate_in1 pen_in data (the controller's); ant det vddv.
* The deck defines bench_m, a d_cosim of its image of benches/bench_top.v (build/vvp/bench_*.vvp):
* the product's sequencer, reset by RSTN and buffered on VDDV, and the bench's controller.

Xdut vdd 0 clk en rate0 rate1 pen data test drst tests ant det vddv uwbtx

* one Icarus image: sequencer and controller
.model bench_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bench_out dac_bridge(out_low=0 out_high=1.2 t_rise=40p t_fall=40p)
Abench_i [clk xdut.rstn test rate_in1 rate_in0 pen_in] [d_clk d_rstn d_test d_ri1 d_ri0 d_pi] bench_in
Abench [d_clk d_rstn d_test d_ri1 d_ri0 d_pi]
+ [d_cr1 d_cr0 d_cpe d_cda d_r1 d_r0 d_pen d_drst d_smpl d_tests] bench_m
Abench_o [d_cr1 d_cr0 d_cpe d_cda d_r1 d_r0 d_pen d_drst d_smpl d_tests]
+ [cr1_s cr0_s cpe_s cda_s r1_a r0_a pen_a drst_a smpl tests_a] bench_out

* sequencer outputs
Xsb1 rate1 r1_a vddv 0 sg13g2_buf_1
Xsb0 rate0 r0_a vddv 0 sg13g2_buf_1
Xsbp pen pen_a vddv 0 sg13g2_buf_1
Xsbd drst drst_a vddv 0 sg13g2_buf_1
Xsbt tests tests_a vddv 0 sg13g2_buf_1

* controller pins
Xcr1 cr1_s rate_in1 vdrv 0 pinr
Xcr0 cr0_s rate_in0 vdrv 0 pinr
Xcpe cpe_s pen_in vdrv 0 pinr
Xcda cda_s data vdrv 0 pinr
