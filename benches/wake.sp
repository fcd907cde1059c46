uwbtx wake bench: enable to the first good pulse, from a discharged VDDV
* ------------------------------------------------------------------------------------------------
* wake.sp                    wake from a discharged rail
* ------------------------------------------------------------------------------------------------
* Feeds wake (t_first_ns); prints ant_glitch_mv. scripts/wake_post.tcl measures.
.param vddv0=0
.include $ROOT/benches/wake_body.inc
.end
