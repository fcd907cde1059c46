uwbtx wake bench: enable to the first good pulse, VDDV at 0 V at the start
* ------------------------------------------------------------------------------------------------
* wake.sp                    wake, rail at 0 V at the start
* ------------------------------------------------------------------------------------------------
* Feeds wake (t_first_ns); prints ant_glitch_mv. scripts/wake_post.tcl measures.
.param vddv0=0
.include $ROOT/benches/wake_body.inc
.end
