# ------------------------------------------------------------------------------------------------
# pulse_post.tcl             post script of the pulse benches
# ------------------------------------------------------------------------------------------------
# usage: tclsh scripts/pulse_post.tcl --file F --pattern BITS [--vdd V] [--settle N] [--win_ns W]
#        [--thr_mv T] [--rho R] [--figures list]
# --vdd defaults to $SIGNOFF_VDD; a relative --file is read in $SIGNOFF_DIR when that is set.

source [file join [file dirname [info script]] pulsemeas.tcl]

proc fail {msg} {
    puts stderr "pulse_post: $msg"
    exit 1
}

proc main {argv} {
    array set opt {
        --file "" --pattern "" --vdd "" --settle 2 --win_ns 2.0 --thr_mv 30 --dt_ps 4
        --rho 0.6 --figures "pp_mv inband_pct xcorr bit_errors"
    }
    if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![info exists opt($k)]} { fail "unknown option $k" }
        set opt($k) $v
    }
    if {$opt(--vdd) eq "" && [info exists ::env(SIGNOFF_VDD)]} { set opt(--vdd) $::env(SIGNOFF_VDD) }
    foreach k {--vdd --settle --win_ns --thr_mv --dt_ps --rho} {
        if {![string is double -strict $opt($k)] || $opt($k) < 0} { fail "$k '$opt($k)' is not a number" }
    }
    if {$opt(--vdd) <= 0} { fail "no supply voltage (--vdd or SIGNOFF_VDD)" }
    if {![regexp {^[01]+$} $opt(--pattern)]} { fail "--pattern '$opt(--pattern)' is not a string of bits" }
    set file $opt(--file)
    if {$file eq ""} { fail "no --file" }
    if {[file pathtype $file] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set file [file join $::env(SIGNOFF_DIR) $file]
    }
    set pattern $opt(--pattern)
    set nb [string length $pattern]
    set settle [expr {int($opt(--settle))}]
    set win [expr {$opt(--win_ns) * 1e-9}]
    set dt [expr {$opt(--dt_ps) * 1e-12}]
    set nw [expr {int($win / $dt)}]

    lassign [pulsemeas::read_table $file 3] t vant vpclk
    set rises [pulsemeas::rising_edges $t $vpclk [expr {0.5 * $opt(--vdd)}]]
    if {[llength $rises] == 0} { fail "no pulse-clock rise in $file" }

    # one window per pulse-clock rise, its baseline taken off (mean of its first 40 ps)
    set windows {}
    foreach r $rises {
        if {$r + $win > [lindex $t end]} { fail "the record ends inside the window of the rise at $r s" }
        set w [pulsemeas::resample $t $vant $r $dt $nw]
        set nb0 [expr {max(2, int(40e-12 / $dt))}]
        set base [expr {[tcl::mathop::+ {*}[lrange $w 0 [expr {$nb0 - 1}]]] / double($nb0)}]
        set wb {}
        foreach x $w { lappend wb [expr {$x - $base}] }
        lappend windows $wb
    }

    # threshold for a pulse: thr_mv, or 0.4 of the median window peak to peak where that is larger
    set pps [lsort -real [lmap w $windows {pulsemeas::pp $w}]]
    set median [lindex $pps [expr {[llength $pps] / 2}]]
    set thr [expr {max($opt(--thr_mv) * 1e-3, 0.4 * $median)}]
    # lag allowed between polarities: a third of the period at the first pulse's spectral peak
    set maxlag 0
    foreach w $windows {
        if {[pulsemeas::pp $w] < $thr} continue
        set fp0 [lindex [pulsemeas::inband $w $dt 3.1e9 10.6e9] 1]
        if {$fp0 <= 0} { fail "no spectral peak in the first pulse" }
        set maxlag [expr {int(1.0 / $fp0 / 3.0 / $dt)}]
        break
    }
    set bank [pulsemeas::bank {3.0e9 3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9 6.5e9 7.0e9 7.5e9 8.0e9 8.5e9 9.0e9} $dt $nw]
    set decisions [pulsemeas::decide $windows $thr $bank $maxlag $opt(--rho)]
    set extra [pulsemeas::extra_pulses $t $vant $rises $win $thr $dt]
    set errors [pulsemeas::count_errors $pattern $decisions $extra]
    puts "decisions: [join $decisions {}] (sent [string map {1 + 0 -} $pattern]), extra outside windows $extra, threshold [format %.1f [expr {$thr * 1e3}]] mV"

    # settled pulses: windows settle .. nb-1 that hold a pulse
    set settled {}
    for {set i $settle} {$i < min($nb, [llength $windows])} {incr i} {
        if {[lindex $decisions $i] ne "0"} { lappend settled $i }
    }
    if {[llength $settled] == 0} { fail "no settled pulse to measure (windows $settle .. [expr {$nb - 1}])" }

    set ppmin {}
    set ibmin {}
    set fpk {}
    array set ibpol {1 {} 0 {}}
    foreach i $settled {
        set w [lindex $windows $i]
        set p [pulsemeas::pp $w]
        if {$ppmin eq "" || $p < $ppmin} { set ppmin $p }
        lassign [pulsemeas::inband $w $dt 3.1e9 10.6e9] ib fp
        if {$ibmin eq "" || $ib < $ibmin} { set ibmin $ib; set fpk $fp }
        set b [string index $pattern $i]
        if {$ibpol($b) eq "" || $ib < $ibpol($b)} { set ibpol($b) $ib }
    }

    # cross-correlation over neighbouring settled pulses sent with opposite polarity
    set xc {}
    set maxlag [expr {int(300e-12 / $dt)}]
    for {set k 1} {$k < [llength $settled]} {incr k} {
        set i [lindex $settled [expr {$k - 1}]]
        set j [lindex $settled $k]
        if {$j != $i + 1 || [string index $pattern $i] eq [string index $pattern $j]} continue
        set r [pulsemeas::xcorr_min [lindex $windows $i] [lindex $windows $j] $maxlag]
        if {$xc eq "" || $r > $xc} { set xc $r }
    }

    set figs [dict create pp_mv [expr {$ppmin * 1e3}] inband_pct $ibmin fpeak_ghz [expr {$fpk * 1e-9}] \
                  bit_errors $errors]
    if {$xc ne ""} { dict set figs xcorr $xc }
    if {$ibpol(1) ne ""} { dict set figs inband_pos_pct $ibpol(1) }
    if {$ibpol(0) ne ""} { dict set figs inband_neg_pct $ibpol(0) }
    set printed [concat $opt(--figures) fpeak_ghz]
    foreach name {inband_pos_pct inband_neg_pct} {
        if {[dict exists $figs $name]} { lappend printed $name }
    }
    foreach name $printed {
        if {![dict exists $figs $name]} { fail "figure $name could not be measured" }
    }
    foreach name $printed {
        set v [dict get $figs $name]
        if {$name eq "bit_errors"} {
            puts "$name = $v"
        } else {
            puts "$name = [format %.4g $v]"
        }
    }
}

if {[catch {main $argv} err]} {
    fail $err
}
