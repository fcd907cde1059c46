# ------------------------------------------------------------------------------------------------
# blk_shaper_post.tcl        post script of the shaper block bench
# ------------------------------------------------------------------------------------------------
# usage: tclsh scripts/blk_shaper_post.tcl --file F --pattern BITS [--vdd V] [--win_ns W]
# The first pulse-clock rise comes under PRE and must show no pulse; the next ones carry the
# pattern. The last two windows are the settled positive and negative pulse, in either order.

source [file join [file dirname [info script]] pulsemeas.tcl]

proc fail {msg} {
    puts stderr "blk_shaper_post: $msg"
    exit 1
}

proc main {argv} {
    array set opt {--file "" --pattern "" --vdd "" --win_ns 2.0 --dt_ps 4 --thr_mv 30}
    if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { fail "unknown option $k" }
        set opt($k) $v
    }
    if {$opt(--vdd) eq "" && [info exists ::env(SIGNOFF_VDD)]} { set opt(--vdd) $::env(SIGNOFF_VDD) }
    foreach k {--vdd --win_ns --dt_ps --thr_mv} {
        if {![string is double -strict $opt($k)] || $opt($k) <= 0} { fail "$k '$opt($k)' is not a positive number" }
    }
    set pattern $opt(--pattern)
    if {![regexp {^[01]*(10|01)$} $pattern]} { fail "--pattern '$pattern' must end in a 1 0 or 0 1 pair" }
    set file $opt(--file)
    if {$file eq ""} { fail "no --file" }
    if {[file pathtype $file] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set file [file join $::env(SIGNOFF_DIR) $file]
    }
    set win [expr {$opt(--win_ns) * 1e-9}]
    set dt [expr {$opt(--dt_ps) * 1e-12}]
    set nw [expr {int($win / $dt)}]
    set nb [string length $pattern]

    lassign [pulsemeas::read_table $file 3] t vant vpclk
    set rises [pulsemeas::rising_edges $t $vpclk [expr {0.5 * $opt(--vdd)}]]
    if {[llength $rises] != $nb + 1} {
        fail "[llength $rises] pulse-clock rises in $file, expected [expr {$nb + 1}]"
    }

    # one window per rise, its baseline (first 40 ps) taken off
    set windows {}
    set nb0 [expr {max(2, int(40e-12 / $dt))}]
    foreach r $rises {
        if {$r + $win > [lindex $t end]} { fail "the record ends inside the window of the rise at $r s" }
        set w [pulsemeas::resample $t $vant $r $dt $nw]
        set base [expr {[tcl::mathop::+ {*}[lrange $w 0 [expr {$nb0 - 1}]]] / double($nb0)}]
        lappend windows [lmap x $w {expr {$x - $base}}]
    }

    # bits: no pulse under PRE, then each window's polarity against the pattern
    set pulses [lrange $windows 1 end]
    set median [lindex [lsort -real [lmap w $pulses {pulsemeas::pp $w}]] [expr {$nb / 2}]]
    set thr [expr {max($opt(--thr_mv) * 1e-3, 0.4 * $median)}]
    set fp0 [lindex [pulsemeas::inband [lindex $pulses end-1] $dt 3.1e9 10.6e9] 1]
    if {$fp0 <= 0} { fail "no spectral peak in the settled pulse" }
    set maxlag [expr {int(1.0 / $fp0 / 3.0 / $dt)}]
    set bank [pulsemeas::bank {3.0e9 3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9 6.5e9 7.0e9 7.5e9 8.0e9 8.5e9 9.0e9} $dt $nw]
    set decisions [pulsemeas::decide $pulses $thr $bank $maxlag]
    set errors [pulsemeas::count_errors $pattern $decisions 0]
    if {[pulsemeas::pp [lindex $windows 0]] >= $thr} { incr errors }
    puts "decisions: [join $decisions {}] (sent [string map {1 + 0 -} $pattern]), threshold [format %.1f [expr {$thr * 1e3}]] mV"

    # settled pair: the last two windows
    set figs [dict create bit_errors $errors]
    foreach i {end-1 end} {
        set w [lindex $windows $i]
        set sign [expr {[string index $pattern $i] eq "1" ? "pos" : "neg"}]
        lassign [pulsemeas::inband $w $dt 3.1e9 10.6e9] ib fp
        dict set figs inband_${sign}_pct [format %.4g $ib]
        dict set figs fpeak_${sign}_ghz [format %.4g [expr {$fp * 1e-9}]]
    }
    set xc [pulsemeas::xcorr_min [lindex $windows end-1] [lindex $windows end] [expr {int(300e-12 / $dt)}]]
    dict set figs xcorr [format %.4g $xc]
    foreach name {inband_pos_pct fpeak_pos_ghz inband_neg_pct fpeak_neg_ghz xcorr bit_errors} {
        puts "$name = [dict get $figs $name]"
    }
}

if {[catch {main $argv} err]} {
    fail $err
}
