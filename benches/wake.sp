uwbtx wake bench: enable to the first good pulse, from a discharged VDDV
* Measures, at the 50 MHz setting, the time from EN rising (10 ps after a CLK rise) to the first pulse
* within 10% of its settled peak to peak, with VDDV fully discharged (design review R3); prints
* ant_glitch_mv, ANT's largest excursion before the first pulse (R7). scripts/wake_post.tcl measures.
* Feeds row wake (t_first_ns).
.param vddv0=0
.include $ROOT/benches/wake_body.inc
.end
