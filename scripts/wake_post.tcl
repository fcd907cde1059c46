# ------------------------------------------------------------------------------------------------
# wake_post.tcl              post script of the wake benches
# ------------------------------------------------------------------------------------------------
# usage: tclsh scripts/wake_post.tcl --file F [--vdd V] [--win_ns W]

source [file join [file dirname [info script]] pulsemeas.tcl]

proc fail {msg} {
    puts stderr "wake_post: $msg"
    exit 1
}

proc main {argv} {
    array set opt {--file "" --vdd "" --win_ns 2.0 --dt_ps 4}
    if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { fail "unknown option $k" }
        set opt($k) $v
    }
    if {$opt(--vdd) eq "" && [info exists ::env(SIGNOFF_VDD)]} { set opt(--vdd) $::env(SIGNOFF_VDD) }
    foreach k {--vdd --win_ns --dt_ps} {
        if {![string is double -strict $opt($k)] || $opt($k) <= 0} { fail "$k '$opt($k)' is not a positive number" }
    }
    set file $opt(--file)
    if {$file eq ""} { fail "no --file" }
    if {[file pathtype $file] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set file [file join $::env(SIGNOFF_DIR) $file]
    }
    set half [expr {0.5 * $opt(--vdd)}]
    set win [expr {$opt(--win_ns) * 1e-9}]
    set dt [expr {$opt(--dt_ps) * 1e-12}]
    set nw [expr {int($win / $dt)}]

    lassign [pulsemeas::read_table $file 4] t vant vpclk ven
    set ens [pulsemeas::rising_edges $t $ven $half]
    if {[llength $ens] != 1} { fail "expected one EN rise, found [llength $ens]" }
    set ten [lindex $ens 0]
    set rises [pulsemeas::rising_edges $t $vpclk $half]
    if {[llength $rises] < 5} { fail "only [llength $rises] pulse-clock rises in the record, need 5" }

    set pps {}
    set tpk {}
    foreach r $rises {
        if {$r + $win > [lindex $t end]} { fail "the record ends inside the window of the rise at $r s" }
        set w [pulsemeas::resample $t $vant $r $dt $nw]
        lappend pps [pulsemeas::pp $w]
        # main peak: the sample of largest magnitude
        set best 0.0
        set ibest 0
        set i 0
        foreach x $w {
            if {abs($x) > $best} { set best [expr {abs($x)}]; set ibest $i }
            incr i
        }
        lappend tpk [expr {$r + $ibest * $dt}]
    }
    set k [pulsemeas::first_within $pps 0.10 3]
    set tfirst [expr {([lindex $tpk $k] - $ten) * 1e9}]

    # ANT between EN and the first pulse-clock rise
    set n [expr {int(([lindex $rises 0] - $ten) / $dt)}]
    if {$n < 2} { fail "the first pulse-clock rise comes with EN" }
    set w [pulsemeas::resample $t $vant $ten $dt $n]
    set glitch [expr {max([tcl::mathfunc::max {*}$w], -[tcl::mathfunc::min {*}$w]) * 1e3}]

    puts "pulses pp (mV): [lmap p $pps {format %.1f [expr {$p * 1e3}]}]; first good pulse: [expr {$k + 1}]"
    puts "t_first_ns = [format %.4g $tfirst]"
    puts "ant_glitch_mv = [format %.4g $glitch]"
}

if {[catch {main $argv} err]} {
    fail $err
}
