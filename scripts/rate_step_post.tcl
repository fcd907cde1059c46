# ------------------------------------------------------------------------------------------------
# rate_step_post.tcl         post script of the rate_step bench
# ------------------------------------------------------------------------------------------------
# usage: tclsh scripts/rate_step_post.tcl --file F [--vdd V] [--step_ns T]
# Each pulse after the rate change is held to the settled pp of the setting that its spacing
# belongs to: 2.5 ns (under 3.75 ns) the 400 MHz one, else the 50 MHz one.

source [file join [file dirname [info script]] pulsemeas.tcl]

proc fail {msg} {
    puts stderr "rate_step_post: $msg"
    exit 1
}

proc main {argv} {
    array set opt {--file "" --vdd "" --step_ns 50 --dt_ps 4}
    if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { fail "unknown option $k" }
        set opt($k) $v
    }
    if {$opt(--vdd) eq "" && [info exists ::env(SIGNOFF_VDD)]} { set opt(--vdd) $::env(SIGNOFF_VDD) }
    foreach k {--vdd --step_ns --dt_ps} {
        if {![string is double -strict $opt($k)] || $opt($k) <= 0} { fail "$k '$opt($k)' is not a positive number" }
    }
    set file $opt(--file)
    if {$file eq ""} { fail "no --file" }
    if {[file pathtype $file] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set file [file join $::env(SIGNOFF_DIR) $file]
    }
    set dt [expr {$opt(--dt_ps) * 1e-12}]
    set step [expr {$opt(--step_ns) * 1e-9}]

    lassign [pulsemeas::read_table $file 3] t vant vpclk
    set rises [pulsemeas::rising_edges $t $vpclk [expr {0.5 * $opt(--vdd)}]]

    # pp of each pulse, in a window up to the next rise (2 ns at most)
    set pps {}
    set gaps {}
    set prev ""
    foreach r $rises {
        set len 2.0e-9
        if {$r + $len > [lindex $t end]} { fail "the record ends inside the pulse at $r s" }
        set w [pulsemeas::resample $t $vant $r $dt [expr {int($len / $dt)}]]
        lappend pps [pulsemeas::pp $w]
        lappend gaps [expr {$prev eq "" ? 1.0 : $r - $prev}]
        set prev $r
    }

    # settled references: 400 MHz pulses 3 .. before the step, the last two 50 MHz pulses
    set before {}
    set after {}
    foreach r $rises p $pps g $gaps {
        if {$r < $step} { lappend before [list $p $g] } else { lappend after [list $p $g] }
    }
    if {[llength $before] < 4} { fail "[llength $before] pulses before the step, need 4" }
    if {[llength $after] < 4} { fail "[llength $after] pulses after the step, need 4" }
    set ref400 [lindex [lsort -real [lmap x [lrange $before 2 end] {lindex $x 0}]] end]
    set last [lrange $after end-1 end]
    foreach x $last {
        if {[lindex $x 1] < 15e-9} { fail "the last pulses are not at the 50 MHz spacing" }
    }
    set ref50 [expr {max([lindex $last 0 0], [lindex $last 1 0])}]

    set over 0.0
    foreach x $after {
        lassign $x p g
        set ref [expr {$g < 3.75e-9 ? $ref400 : $ref50}]
        set over [expr {max($over, $p / $ref)}]
    }
    puts "pp_400_mv = [format %.4g [expr {$ref400 * 1e3}]]"
    puts "pp_50_mv = [format %.4g [expr {$ref50 * 1e3}]]"
    puts "pulses_after = [llength $after]"
    puts "pp_over_ratio = [format %.4g $over]"
}

if {[catch {main $argv} err]} {
    fail $err
}
