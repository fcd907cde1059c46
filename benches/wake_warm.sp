uwbtx wake bench: enable to the first good pulse, from a partly discharged VDDV
* Measures, at the 50 MHz setting, the time from EN rising to the first pulse within 10% of its settled
* peak to peak, with VDDV starting at 0.7 VDD, as after a short sleep (second review of the plan, case 3:
* power-good that never dropped must not release the reset early). scripts/wake_post.tcl measures.
* Feeds the project's own row wake_partial (t_first_ns).
.param vddv0={0.7*vdd}
.include $ROOT/benches/wake_body.inc
.end
