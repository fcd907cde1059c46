uwbtx wake_warm bench: enable to the first good pulse, VDDV at 0.7 VDD at the start
* ------------------------------------------------------------------------------------------------
* wake_warm.sp               wake after a short sleep
* ------------------------------------------------------------------------------------------------
* Feeds the project's row wake_partial (t_first_ns). VDDV starts at 0.7 VDD, as after a short sleep,
* and is higher when EN rises (wake_body.inc).
.param vddv0={0.7*vdd}
.include $ROOT/benches/wake_body.inc
.end
