# ------------------------------------------------------------------------------------------------
# pulsemeas.tcl              pulse measurements on an antenna waveform
# ------------------------------------------------------------------------------------------------
# Every procedure throws an error on input that it cannot measure; none returns a zero or an empty
# figure in place of a measurement.

package require Tcl 8.6

namespace eval pulsemeas {
    namespace export read_table rising_edges resample pp polarity inband xcorr_min \
        g4 centroid bank decide count_errors extra_pulses first_within
    variable pi [expr {acos(-1.0)}]
}

# Reads a whitespace-separated table of ncol numeric columns, the first one time. One line of
# column names may come first (wr_vecnames). Returns a list of ncol column lists.
proc pulsemeas::read_table {file ncol} {
    if {![file readable $file]} {
        error "read_table: no readable file $file"
    }
    set fh [open $file r]
    set text [read $fh]
    close $fh
    for {set c 0} {$c < $ncol} {incr c} { set col($c) {} }
    set lineno 0
    set rows 0
    set tlast {}
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncol} {
            error "read_table: $file line $lineno has [llength $fields] fields, expected $ncol"
        }
        set numeric 1
        foreach f $fields {
            if {![string is double -strict $f]} { set numeric 0 }
        }
        if {!$numeric} {
            if {$rows == 0 && $lineno == 1} continue  ;# the header of names
            error "read_table: $file line $lineno is not numeric: $line"
        }
        set t [lindex $fields 0]
        if {$tlast ne "" && $t <= $tlast} {
            error "read_table: $file line $lineno: time $t does not increase (after $tlast)"
        }
        set tlast $t
        set c 0
        foreach f $fields { lappend col($c) [expr {double($f)}]; incr c }
        incr rows
    }
    if {$rows < 2} {
        error "read_table: $file holds $rows rows of data"
    }
    set cols {}
    for {set c 0} {$c < $ncol} {incr c} { lappend cols $col($c) }
    return $cols
}

# Times at which v crosses thr going up, interpolated between samples.
proc pulsemeas::rising_edges {t v thr} {
    set out {}
    set n [llength $t]
    if {$n != [llength $v] || $n < 2} {
        error "rising_edges: time and value lists differ or are too short"
    }
    for {set i 1} {$i < $n} {incr i} {
        set v0 [lindex $v [expr {$i - 1}]]
        set v1 [lindex $v $i]
        if {$v0 < $thr && $v1 >= $thr} {
            set t0 [lindex $t [expr {$i - 1}]]
            set t1 [lindex $t $i]
            lappend out [expr {$t0 + ($thr - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $out
}

# v sampled at t0, t0+dt, ... (n points), by linear interpolation; the grid must lie in the record.
proc pulsemeas::resample {t v t0 dt n} {
    set m [llength $t]
    if {$m != [llength $v] || $m < 2} {
        error "resample: time and value lists differ or are too short"
    }
    set tend [expr {$t0 + ($n - 1) * $dt}]
    if {$t0 < [lindex $t 0] || $tend > [lindex $t end]} {
        error "resample: window $t0 .. $tend lies outside the record [lindex $t 0] .. [lindex $t end]"
    }
    # binary search for the first sample at or after t0
    set lo 0
    set hi [expr {$m - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $t0} { set lo $mid } else { set hi $mid }
    }
    set j $lo
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set tk [expr {$t0 + $k * $dt}]
        while {$j < $m - 2 && [lindex $t [expr {$j + 1}]] < $tk} { incr j }
        set ta [lindex $t $j]
        set tb [lindex $t [expr {$j + 1}]]
        set va [lindex $v $j]
        set vb [lindex $v [expr {$j + 1}]]
        lappend out [expr {$va + ($vb - $va) * ($tk - $ta) / ($tb - $ta)}]
    }
    return $out
}

proc pulsemeas::pp {w} {
    if {[llength $w] < 2} { error "pp: window too short" }
    return [expr {[tcl::mathfunc::max {*}$w] - [tcl::mathfunc::min {*}$w]}]
}

# +1 when the largest excursion from zero is positive, else -1 (a G4's main lobe sets it).
proc pulsemeas::polarity {w} {
    if {[llength $w] < 2} { error "polarity: window too short" }
    set hi [tcl::mathfunc::max {*}$w]
    set lo [tcl::mathfunc::min {*}$w]
    return [expr {$hi >= -$lo ? 1 : -1}]
}

# Energy share of the sampled pulse w (spacing dt, s) between f1 and f2 (Hz), in percent, and the
# frequency of its spectral peak below fmax. The in-band energy integrates |X(f)|^2 of the
# discrete-time Fourier transform in steps of df (both sides of the spectrum); the total comes from
# the samples themselves (Parseval), so nothing outside the band is left out of it.
proc pulsemeas::inband {w dt f1 f2 {fmax 25e9} {df 50e6}} {
    variable pi
    set n [llength $w]
    if {$n < 8} { error "inband: window of $n samples" }
    if {!($f2 > $f1 && $f1 >= 0 && $fmax > 0 && $df > 0 && $dt > 0)} {
        error "inband: bad band $f1 .. $f2, fmax $fmax, df $df or dt $dt"
    }
    if {$f2 >= 0.5 / $dt} { error "inband: band edge $f2 above half the sample rate" }
    set etot 0.0
    foreach x $w { set etot [expr {$etot + $x * $x * $dt}] }
    if {$etot <= 0.0} { error "inband: the window holds no energy" }
    set ein 0.0
    set peak 0.0
    set fpeak 0.0
    set nf [expr {int(ceil($fmax / $df))}]
    for {set k 0} {$k <= $nf} {incr k} {
        set f [expr {$k * $df}]
        # X(f) = dt * sum x[i] exp(-j 2 pi f i dt), by rotation
        set c [expr {cos(2.0 * $pi * $f * $dt)}]
        set s [expr {-sin(2.0 * $pi * $f * $dt)}]
        set re 0.0; set im 0.0
        set pr 1.0; set pim 0.0
        foreach x $w {
            set re [expr {$re + $x * $pr}]
            set im [expr {$im + $x * $pim}]
            set npr [expr {$pr * $c - $pim * $s}]
            set pim [expr {$pr * $s + $pim * $c}]
            set pr $npr
        }
        set mag2 [expr {($re * $re + $im * $im) * $dt * $dt}]
        if {$mag2 > $peak} { set peak $mag2; set fpeak $f }
        # trapezoid over [f1, f2], counted twice for the negative frequencies
        if {$f >= $f1 - 0.5 * $df && $f <= $f2 + 0.5 * $df} {
            set lo [expr {max($f - 0.5 * $df, $f1)}]
            set hi [expr {min($f + 0.5 * $df, $f2)}]
            if {$hi > $lo} { set ein [expr {$ein + 2.0 * $mag2 * ($hi - $lo)}] }
        }
    }
    return [list [expr {100.0 * $ein / $etot}] $fpeak]
}

# sum a[i] b[i+k] over the samples where both exist (a and b of equal length)
proc pulsemeas::lagsum {a b k} {
    set n [llength $a]
    set sum 0.0
    set i1 [expr {min($n, $n - $k)}]
    for {set i [expr {max(0, -$k)}]} {$i < $i1} {incr i} {
        set sum [expr {$sum + [lindex $a $i] * [lindex $b [expr {$i + $k}]]}]
    }
    return $sum
}

# Normalised cross-correlation sum a[i] b[i+k] / sqrt(sum a^2 sum b^2), at the lag k in
# [-maxlag, maxlag] where it is most negative. Both pulses on the same grid and of equal length.
proc pulsemeas::xcorr_min {a b maxlag} {
    set n [llength $a]
    if {$n != [llength $b] || $n < 4} { error "xcorr_min: pulses of unequal or too short length" }
    set ea 0.0; set eb 0.0
    foreach x $a y $b { set ea [expr {$ea + $x * $x}]; set eb [expr {$eb + $y * $y}] }
    if {$ea <= 0.0 || $eb <= 0.0} { error "xcorr_min: a pulse holds no energy" }
    set norm [expr {sqrt($ea * $eb)}]
    set best 2.0
    for {set k -$maxlag} {$k <= $maxlag} {incr k} {
        set r [expr {[lagsum $a $b $k] / $norm}]
        if {$r < $best} { set best $r }
    }
    return $best
}

# Samples of the fourth derivative of a Gaussian whose spectrum peaks at fp (sigma = 1 / (pi fp)),
# n samples dt apart, centred on sample c; its main lobe is positive.
proc pulsemeas::g4 {fp dt n c} {
    if {$fp <= 0 || $dt <= 0 || $n < 4} { error "g4: fp $fp, dt $dt, n $n" }
    set s [expr {1.0 / (acos(-1.0) * $fp)}]
    set w {}
    for {set i 0} {$i < $n} {incr i} {
        set u [expr {($i - $c) * $dt / $s}]
        lappend w [expr {($u**4 - 6.0 * $u**2 + 3.0) * exp(-$u * $u / 2.0)}]
    }
    return $w
}

# Index of the energy centroid of w: sum i w[i]^2 / sum w[i]^2 (the same for either polarity).
proc pulsemeas::centroid {w} {
    set e 0.0
    set m 0.0
    set i 0
    foreach x $w {
        set e [expr {$e + $x * $x}]
        set m [expr {$m + $i * $x * $x}]
        incr i
    }
    if {$e <= 0.0} { error "centroid: the window holds no energy" }
    return [expr {int(round($m / $e))}]
}

# The template bank of the decision: positive G4 pulses at the spectral peaks fps (Hz), centred.
proc pulsemeas::bank {fps dt n} {
    set b {}
    foreach fp $fps { lappend b [g4 $fp $dt $n [expr {$n / 2}]] }
    return $b
}

# For each window, "+" or "-" when a pulse of at least thr peak to peak is there, "?" when a pulse
# is there but matches no template, else "0". The templates are fixed before the burst is read (a
# bank of positive G4 pulses, from pulsemeas::bank), so a misshapen burst cannot teach them its
# shape. Each window is aligned on its energy centroid, which does not depend on its polarity, and
# correlated with every template at lags within +-maxlag samples of that; the largest normalised
# magnitude decides. Its sign is the polarity; below rho it is "?" (a pulse whose late lobes carry
# another bit, for one). maxlag should stay under a third of the pulse's period, where the
# correlation's side lobes of the other sign lie.
proc pulsemeas::decide {windows thr bank {maxlag 0} {rho 0.6}} {
    if {![string is integer -strict $maxlag] || $maxlag < 0} { error "decide: maxlag '$maxlag'" }
    if {![string is double -strict $rho] || $rho <= 0 || $rho >= 1} { error "decide: rho '$rho'" }
    if {[llength $bank] == 0} { error "decide: no template" }
    set n [llength [lindex $windows 0]]
    foreach tm $bank {
        if {[llength $tm] != $n} { error "decide: a template and the windows differ in length" }
    }
    set out {}
    foreach w $windows {
        if {[llength $w] != $n} { error "decide: windows of unequal length" }
        if {[pp $w] < $thr} { lappend out 0; continue }
        set ew 0.0
        foreach x $w { set ew [expr {$ew + $x * $x}] }
        set shift [expr {[centroid $w] - $n / 2}]
        set best 0.0
        foreach tm $bank {
            set et 0.0
            foreach x $tm { set et [expr {$et + $x * $x}] }
            set norm [expr {sqrt($ew * $et)}]
            for {set lag [expr {$shift - $maxlag}]} {$lag <= $shift + $maxlag} {incr lag} {
                set c [expr {[lagsum $tm $w $lag] / $norm}]
                if {abs($c) > abs($best)} { set best $c }
            }
        }
        if {abs($best) < $rho} {
            lappend out ?
        } else {
            lappend out [expr {$best > 0 ? "+" : "-"}]
        }
    }
    return $out
}

# Bit errors: each sent bit (1 = positive pulse, 0 = negative) whose window shows no pulse or the
# other polarity; each bit with no pulse-clock window at all; each window past the pattern that
# shows a pulse; and the extra pulses found outside the windows.
proc pulsemeas::count_errors {pattern decisions extra} {
    if {![regexp {^[01]+$} $pattern]} { error "count_errors: pattern '$pattern' is not a string of bits" }
    if {![string is integer -strict $extra] || $extra < 0} { error "count_errors: extra '$extra'" }
    set errors $extra
    set nb [string length $pattern]
    for {set i 0} {$i < $nb} {incr i} {
        set want [expr {[string index $pattern $i] eq "1" ? "+" : "-"}]
        if {$i >= [llength $decisions]} { incr errors; continue }
        set d [lindex $decisions $i]
        if {$d ni {+ - 0 ?}} { error "count_errors: decision '$d'" }
        if {$d ne $want} { incr errors }
    }
    foreach d [lrange $decisions $nb end] {
        if {$d ne "0"} { incr errors }
    }
    return $errors
}

# Pulses outside the windows: the record outside every [start, start+len] window is cut into
# pieces of at most len; each run of consecutive pieces whose peak to peak reaches thr counts once.
proc pulsemeas::extra_pulses {t v starts len thr {dt 4e-12}} {
    set tmin [lindex $t 0]
    set tmax [lindex $t end]
    set gaps {}
    set from $tmin
    foreach s [lsort -real $starts] {
        if {$s > $from} { lappend gaps [list $from $s] }
        set from [expr {max($from, $s + $len)}]
    }
    if {$tmax > $from} { lappend gaps [list $from $tmax] }
    set count 0
    foreach g $gaps {
        lassign $g a b
        set inrun 0
        for {set p $a} {$p < $b - $dt} {set p [expr {$p + $len}]} {
            set q [expr {min($p + $len, $b)}]
            set n [expr {int(($q - $p) / $dt)}]
            if {$n < 2} continue
            set w [resample $t $v $p $dt $n]
            if {[pp $w] >= $thr} {
                if {!$inrun} { incr count }
                set inrun 1
            } else {
                set inrun 0
            }
        }
    }
    return $count
}

# Index of the first pulse whose peak to peak lies within frac of the settled peak to peak, the
# median of the last nref pulses. pps: the pulses' peak to peak in time order.
proc pulsemeas::first_within {pps frac nref} {
    set n [llength $pps]
    if {$nref < 1 || $n < $nref + 1} { error "first_within: $n pulses, need more than $nref" }
    set ref [lsort -real [lrange $pps end-[expr {$nref - 1}] end]]
    set settled [lindex $ref [expr {$nref / 2}]]
    if {$settled <= 0} { error "first_within: settled peak to peak is $settled" }
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $pps $i] - $settled) <= $frac * $settled} { return $i }
    }
    error "first_within: no pulse within [expr {100 * $frac}] % of $settled"
}

package provide pulsemeas 1.0
