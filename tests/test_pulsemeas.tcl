# ------------------------------------------------------------------------------------------------
# test_pulsemeas.tcl         tests of the pulse measurements
# ------------------------------------------------------------------------------------------------
# usage: tclsh tests/test_pulsemeas.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts pulsemeas.tcl]
set post [file join $root scripts pulse_post.tcl]
set cases [file join $root tests cases]
set tmp [file join $root build tests]
file mkdir $tmp

set npass 0
set nfail 0
proc check {name ok {detail ""}} {
    if {$ok} {
        incr ::npass
        puts "PASS $name"
    } else {
        incr ::nfail
        puts "FAIL $name $detail"
    }
}
proc near {x want tol} { expr {abs($x - $want) <= $tol} }
proc throws {script} { expr {[catch {uplevel 1 $script}] == 1} }

set pi [expr {acos(-1.0)}]

# fourth derivative of a Gaussian whose spectrum peaks at fp: sigma = 1 / (pi fp)
proc g4 {tt fp} {
    set s [expr {1.0 / ($::pi * $fp)}]
    set u [expr {$tt / $s}]
    return [expr {($u**4 - 6.0 * $u**2 + 3.0) * exp(-$u * $u / 2.0)}]
}
proc g4_window {fp dt n t0} {
    set w {}
    for {set i 0} {$i < $n} {incr i} { lappend w [g4 [expr {$i * $dt - $t0}] $fp] }
    return $w
}

# --- in-band energy of an analytic G4: 85.1 / 86.6 / 69.2 % at 4.0 / 8.1 / 9.23 GHz -------------
set dt 2e-12
foreach {fp want} {4.0e9 85.1 8.1e9 86.6 9.23e9 69.2} {
    set w [g4_window $fp $dt 1000 1e-9]
    lassign [pulsemeas::inband $w $dt 3.1e9 10.6e9] pct fpk
    check "inband G4 at [expr {$fp / 1e9}] GHz reads $want %" [near $pct $want 0.3] "got $pct"
    check "spectral peak of G4 at [expr {$fp / 1e9}] GHz" [near $fpk $fp [expr {0.02 * $fp}]] "got $fpk"
}
# the band itself: a 20 GHz tone (well out of band) has almost nothing in band
set w {}
for {set i 0} {$i < 1000} {incr i} {
    lappend w [expr {sin(2 * $pi * 20e9 * $i * $dt) * exp(-((($i - 500) * $dt / 300e-12)**2))}]
}
lassign [pulsemeas::inband $w $dt 3.1e9 10.6e9] pct fpk
check "inband of a 20 GHz burst is near 0 %" [expr {$pct < 1.0}] "got $pct"
check "inband rejects a band above Nyquist" [throws {pulsemeas::inband $w 50e-12 3.1e9 10.6e9}]
check "inband rejects an all-zero window" [throws {pulsemeas::inband [lrepeat 100 0.0] $dt 3.1e9 10.6e9}]

# --- peak to peak and polarity ---------------------------------------------------------------------
set w {}
for {set i 0} {$i < 500} {incr i} { lappend w [expr {0.075 * sin(2 * $pi * $i / 100.0)}] }
check "pp of a 75 mV sine is 150 mV" [near [pulsemeas::pp $w] 0.150 0.001] "got [pulsemeas::pp $w]"
set gp [g4_window 5.4e9 4e-12 500 1e-9]
set gn [lmap x $gp {expr {-$x}}]
check "polarity of a positive G4 is +1" [expr {[pulsemeas::polarity $gp] == 1}]
check "polarity of a negative G4 is -1" [expr {[pulsemeas::polarity $gn] == -1}]

# --- cross-correlation -------------------------------------------------------------------------------
set r [pulsemeas::xcorr_min $gp $gn 75]
check "xcorr of a pulse and its negative reads -1" [near $r -1.0 0.001] "got $r"
set r [pulsemeas::xcorr_min $gp $gp 75]
check "xcorr of a pulse with itself is far above -0.9 (sign)" [expr {$r > -0.85}] "got $r"
set half [lmap x $gn {expr {0.5 * $x}}]
set r [pulsemeas::xcorr_min $gp $half 75]
check "xcorr is normalised: a half-size negative still reads -1" [near $r -1.0 0.001] "got $r"
# a pulse reversed in time (an asymmetric pulse) is no inverse: well above -0.95
set asym {}
for {set i 0} {$i < 500} {incr i} {
    set tt [expr {$i * 4e-12 - 1e-9}]
    lappend asym [expr {[g4 $tt 5.4e9] + 0.5 * [g4 [expr {$tt - 90e-12}] 5.4e9] * ($tt > 0)}]
}
set rev [lreverse $asym]
set r [pulsemeas::xcorr_min $asym $rev 75]
check "xcorr of an asymmetric pulse and its time reverse is above -0.95" [expr {$r > -0.95}] "got $r"
check "xcorr rejects unequal lengths" [throws {pulsemeas::xcorr_min $gp [lrange $gn 1 end] 10}]

# --- edges -----------------------------------------------------------------------------------------
set t {0 1 2 3 4 5 6}
set v {0 0 1 1 0 0 1}
set e [pulsemeas::rising_edges $t $v 0.5]
check "rising edges at 1.5 and 5.5, no falling edge" [expr {[llength $e] == 2 && [near [lindex $e 0] 1.5 1e-9] && [near [lindex $e 1] 5.5 1e-9]}] "got $e"

# --- decisions and errors --------------------------------------------------------------------------
check "no error when every bit is right" [expr {[pulsemeas::count_errors 1010 {+ - + -} 0] == 0}]
check "one flipped bit reads 1 error" [expr {[pulsemeas::count_errors 1010 {+ + + -} 0] == 1}]
check "one missing pulse reads 1 error" [expr {[pulsemeas::count_errors 1010 {+ 0 + -} 0] == 1}]
check "a pulse past the pattern reads 1 error" [expr {[pulsemeas::count_errors 1010 {+ - + - +} 0] == 1}]
check "a window missing at the end reads 1 error" [expr {[pulsemeas::count_errors 1010 {+ - +} 0] == 1}]
check "extra pulses outside windows add" [expr {[pulsemeas::count_errors 1010 {+ - + -} 2] == 2}]
check "a pattern that is not bits fails" [throws {pulsemeas::count_errors 10x0 {+ - + -} 0}]
set zero [lrepeat 500 0.0]
set bank [pulsemeas::bank {3.0e9 4.0e9 5.0e9 6.0e9 7.0e9 8.0e9 9.0e9} 4e-12 500]
set d [pulsemeas::decide [list $gp $gn $zero] 0.5 $bank]
check "decide: +, -, nothing" [expr {$d eq {+ - 0}}] "got $d"
# a negative pulse whose main lobe is smaller than its side lobes is still negative (correlation)
set gmax [tcl::mathfunc::max {*}$gp]
set nasym [lmap x $gp {expr {$x > 0.5 * $gmax ? -0.4 * $x : -$x}}]
check "test input: the weak negative pulse's largest excursion is positive" [expr {[pulsemeas::polarity $nasym] == 1}]
set d [pulsemeas::decide [list $gp $nasym $gp $nasym] 0.5 $bank]
check "decide: a negative pulse with a weak main lobe reads -" [expr {$d eq {+ - + -}}] "got $d"
# a negative pulse 40 ps late (10 samples of 4 ps) reads - within a lag of 15 samples
set late [concat [lrepeat 10 0.0] [lrange $gn 0 end-10]]
set d [pulsemeas::decide [list $gp $late $gp $late] 0.5 $bank 15]
check "decide: a negative pulse 40 ps late reads - within the lag" [expr {$d eq {+ - + -}}] "got $d"
# sent wholly inverted: every bit wrong
set d [pulsemeas::decide [list $gn $gp $gn $gp] 0.5 $bank]
check "decide: a burst sent inverted reads every bit wrong" [expr {[pulsemeas::count_errors 1010 $d 0] == 4}] "got $d"
# stuck at one polarity: the other polarity's bits are wrong
set d [pulsemeas::decide [list $gp $gp $gp $gp] 0.5 $bank]
check "decide: a burst stuck positive reads the 0 bits wrong" [expr {[pulsemeas::count_errors 1010 $d 0] == 2}] "got $d"
set d [pulsemeas::decide [list $gn $gn $gn $gn] 0.5 $bank]
check "decide: a burst stuck negative reads the 1 bits wrong" [expr {[pulsemeas::count_errors 1010 $d 0] == 2}] "got $d"
# one pulse flipped in a burst of eight
set d [pulsemeas::decide [list $gp $gn $gp $gp $gn $gn $gn $gn] 0.5 $bank]
check "decide: one flipped pulse reads 1 error" [expr {[pulsemeas::count_errors 10110010 $d 0] == 1}] "got $d"
check "decide: no pulse at all reads every bit missing" [expr {[pulsemeas::count_errors 10 [pulsemeas::decide [list $zero $zero] 0.5 $bank] 0] == 2}]
check "decide: an empty bank fails" [throws {pulsemeas::decide [list $gp] 0.5 {}}]
check "decide: a bank of other length fails" [throws {pulsemeas::decide [list $gp] 0.5 [list [lrange $gp 1 end]]}]
check "decide: a threshold of correlation above 1 fails" [throws {pulsemeas::decide [list $gp] 0.5 $bank 0 1.5}]

# four triangular lobes 85 ps apart (slots 1-4), the four-phase pulse's shape
proc four {amps} {
    set w {}
    for {set i 0} {$i < 500} {incr i} {
        set tt [expr {$i * 4e-12 - 1e-9}]
        set v 0.0
        foreach a $amps k {-1.5 -0.5 0.5 1.5} {
            set x [expr {abs($tt - $k * 85e-12) / 85e-12}]
            if {$x < 1} { set v [expr {$v + $a * (1 - $x)}] }
        }
        lappend w $v
    }
    return $w
}
set fpos [four {1.1 -2.5 3.9 -2.5}]
set fneg [four {-1.1 2.5 -3.9 2.5}]
set d [pulsemeas::decide [list $fpos $fneg] 0.5 $bank 14]
check "decide: four-phase pulses read + and -" [expr {$d eq {+ -}}] "got $d"
# pulses whose late lobes (slots 3 and 4) carry the next bit: the fixed templates do not learn
# the mixed shape, so a 1 before a 0 and a 0 before a 1 read wrong (the last pulse is clean)
set m10 [four {1.1 -2.5 -3.9 2.5}]
set m01 [four {-1.1 2.5 3.9 -2.5}]
set d [pulsemeas::decide [list $m10 $m01 $m10 $fneg] 0.5 $bank 14]
check "decide: late lobes of the next bit read 3 errors in 1010" [expr {[pulsemeas::count_errors 1010 $d 0] == 3}] "got $d"
# a pulse that matches no template is no bit
set rect {}
for {set i 0} {$i < 500} {incr i} { lappend rect [expr {($i > 200 && $i < 300) ? 1.0 : 0.0}] }
set d [pulsemeas::decide [list $fpos $rect] 0.5 $bank 14]
check "decide: a pulse that matches no template reads ?" [expr {$d eq {+ ?}}] "got $d"
check "decide: ? counts as an error" [expr {[pulsemeas::count_errors 11 $d 0] == 1}]

# --- garbled inputs --------------------------------------------------------------------------------
foreach f {garbled_value.txt short_row.txt time_backwards.txt empty.txt no_such_file.txt} {
    check "read_table fails on $f" [throws {pulsemeas::read_table [file join $cases $f] 3}]
}

# --- the post script on synthetic bursts -----------------------------------------------------------
# writes time, ant, pclk: pulse clock at 50 MHz (1.25 ns high), a G4 of polarity per bit and of
# amplitude per entry of amps at 600 ps after each rise; extra: times of pulses put between windows
proc burst {file pattern amps {extra {}} {fps {}}} {
    set fh [open $file w]
    puts $fh "time v(ant) v(pclk)"
    set n [string length $pattern]
    set period 20e-9
    set dt 5e-12
    set tend [expr {($n + 0.5) * $period}]
    set steps [expr {int($tend / $dt)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set tt [expr {$k * $dt}]
        set slot [expr {int(($tt - 2e-9) / $period)}]
        set ph [expr {$tt - 2e-9 - $slot * $period}]
        set pclk [expr {($tt >= 2e-9 && $slot < $n && $ph < 1.25e-9) ? 1.2 : 0.0}]
        set v 0.0
        for {set i 0} {$i < $n} {incr i} {
            set tp [expr {$tt - (2e-9 + $i * $period + 0.6e-9)}]
            if {abs($tp) > 1e-9} continue
            set sign [expr {[string index $pattern $i] eq "1" ? 1.0 : -1.0}]
            set fp [expr {[llength $fps] ? [lindex $fps $i] : 5.4e9}]
            set v [expr {$v + $sign * [lindex $amps $i] / 4.0 * [g4 $tp $fp]}]
        }
        foreach te $extra {
            set tp [expr {$tt - $te}]
            if {abs($tp) < 1e-9} { set v [expr {$v + 0.25 / 4.0 * [g4 $tp 5.4e9]}] }
        }
        puts $fh "[format %.6e $tt] [format %.6e $v] $pclk"
    }
    close $fh
}
proc runpost {file pattern} {
    set rc [catch {exec tclsh $::post --file $file --pattern $pattern --vdd 1.2 --settle 2 2>@1} out]
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    return [list $rc $figs $out]
}
# the G4 above has a peak to peak of 3 + 0.446*2 ... take it from the function itself
set g [g4_window 5.4e9 1e-12 2000 1e-9]
set ppunit [expr {[pulsemeas::pp $g] / 4.0}]

set pat 10110010
set amps [lrepeat 8 0.25]
burst [file join $tmp clean.txt] $pat $amps
lassign [runpost [file join $tmp clean.txt] $pat] rc figs out
check "post: clean burst runs" [expr {$rc == 0}] $out
if {$rc == 0} {
    check "post: clean burst has 0 bit errors" [expr {[dict get $figs bit_errors] == 0}] $out
    set want [expr {0.25 * $ppunit * 1e3}]
    check "post: pp_mv reads the pulse's pp" [near [dict get $figs pp_mv] $want [expr {0.02 * $want}]] "got [dict get $figs pp_mv], want $want"
    check "post: xcorr of ideal opposite pulses reads -1" [near [dict get $figs xcorr] -1.0 0.01] "got [dict get $figs xcorr]"
    set ib [dict get $figs inband_pct]
    check "post: inband of G4 at 5.4 GHz reads 97.7 %" [near $ib 97.7 0.3] "got $ib"
    check "post: fpeak_ghz reads 5.4" [near [dict get $figs fpeak_ghz] 5.4 0.1] "got [dict get $figs fpeak_ghz]"
}
# one flipped bit: the burst is sent as 10110010 but judged against 10100010
lassign [runpost [file join $tmp clean.txt] 10100010] rc figs out
check "post: one flipped bit reads 1 error" [expr {$rc == 0 && [dict get $figs bit_errors] == 1}] $out
# an extra pulse halfway between two windows
burst [file join $tmp extra.txt] $pat $amps [list [expr {2e-9 + 4 * 20e-9 + 10e-9}]]
lassign [runpost [file join $tmp extra.txt] $pat] rc figs out
check "post: an extra pulse between windows reads 1 error" [expr {$rc == 0 && [dict get $figs bit_errors] == 1}] $out
# a missing pulse (amplitude 0 in window 5)
burst [file join $tmp missing.txt] $pat [lreplace $amps 5 5 0.0]
lassign [runpost [file join $tmp missing.txt] $pat] rc figs out
check "post: a missing pulse reads 1 error" [expr {$rc == 0 && [dict get $figs bit_errors] == 1}] $out

# worst picks, unequal values in both orders: the smaller pulse sets pp_mv wherever it stands
foreach {label a} [list "small last" [list 0.25 0.25 0.25 0.25 0.25 0.25 0.25 0.20] \
                        "small first" [list 0.25 0.25 0.20 0.25 0.25 0.25 0.25 0.25]] {
    burst [file join $tmp worst.txt] $pat $a
    lassign [runpost [file join $tmp worst.txt] $pat] rc figs out
    set want [expr {0.20 * $ppunit * 1e3}]
    check "post: pp_mv picks the smallest pulse ($label)" [expr {$rc == 0 && [near [dict get $figs pp_mv] $want [expr {0.02 * $want}]]}] "want $want: $out"
}
# the lower-centred pulse sets inband_pct, in both orders (3.0 GHz peak: about 70 % in band)
foreach {label f} [list "low last" [list 5.4e9 5.4e9 5.4e9 5.4e9 5.4e9 5.4e9 5.4e9 3.0e9] \
                        "low first" [list 5.4e9 5.4e9 3.0e9 5.4e9 5.4e9 5.4e9 5.4e9 5.4e9]] {
    burst [file join $tmp worstf.txt] $pat $amps {} $f
    lassign [runpost [file join $tmp worstf.txt] $pat] rc figs out
    set w3 [g4_window 3.0e9 4e-12 500 1e-9]
    set want [lindex [pulsemeas::inband $w3 4e-12 3.1e9 10.6e9] 0]
    check "post: inband_pct picks the worst pulse ($label)" [expr {$rc == 0 && [near [dict get $figs inband_pct] $want 1.0]}] "want $want: $out"
}
# each polarity's in-band share: a low-centred negative pulse (sent 0) sets inband_neg_pct only
burst [file join $tmp polf.txt] $pat $amps {} [list 5.4e9 5.4e9 5.4e9 5.4e9 3.0e9 5.4e9 5.4e9 5.4e9]
lassign [runpost [file join $tmp polf.txt] $pat] rc figs out
set w3 [g4_window 3.0e9 4e-12 500 1e-9]
set want [lindex [pulsemeas::inband $w3 4e-12 3.1e9 10.6e9] 0]
check "post: inband_neg_pct reads the low negative pulse" [expr {$rc == 0 && [near [dict get $figs inband_neg_pct] $want 1.0]}] "want $want: $out"
check "post: inband_pos_pct is untouched by it (97.7 %)" [expr {$rc == 0 && [near [dict get $figs inband_pos_pct] 97.7 0.3]}] $out
# xcorr picks the worst pair: a mis-centred negative pulse spoils one pair, in both orders
foreach {label f} [list "bad last" [list 5.4e9 5.4e9 5.4e9 5.4e9 5.4e9 5.4e9 5.4e9 4.0e9] \
                        "bad first" [list 5.4e9 5.4e9 5.4e9 4.0e9 5.4e9 5.4e9 5.4e9 5.4e9]] {
    burst [file join $tmp worstx.txt] $pat $amps {} $f
    lassign [runpost [file join $tmp worstx.txt] $pat] rc figs out
    check "post: xcorr picks the worst pair ($label)" [expr {$rc == 0 && [dict get $figs xcorr] > -0.97}] $out
}

# missing or garbled input: exit non-zero and no figure
foreach f {garbled_value.txt short_row.txt time_backwards.txt empty.txt no_such_file.txt} {
    lassign [runpost [file join $cases $f] $pat] rc figs out
    check "post: fails on $f with no figure" [expr {$rc != 0 && [dict size $figs] == 0}] $out
}
lassign [runpost [file join $tmp clean.txt] 10x1] rc figs out
check "post: fails on a pattern that is not bits" [expr {$rc != 0 && [dict size $figs] == 0}] $out

# --- wake: first pulse within 10 % of the settled one -----------------------------------------------
set k [pulsemeas::first_within {0.05 0.20 0.24 0.25 0.25 0.26 0.25} 0.10 4]
check "first_within: the third pulse (0.24 of 0.25) is the first good one" [expr {$k == 2}] "got $k"
set k [pulsemeas::first_within {0.05 0.22 0.30 0.25 0.25 0.26 0.25} 0.10 4]
check "first_within: an overshoot (0.30 of 0.25) is not good" [expr {$k == 3}] "got $k"
check "first_within: too few pulses fail" [throws {pulsemeas::first_within {0.1 0.2 0.3} 0.1 4}]
# a synthetic wake record: EN at 1 ns, pulses from 5 ns every 20 ns, the first two small
proc wakefile {file amps glitch} {
    set fh [open $file w]
    puts $fh "time v(ant) v(pclk) v(en)"
    set dt 5e-12
    set n [llength $amps]
    set steps [expr {int((5e-9 + $n * 20e-9) / $dt)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set tt [expr {$k * $dt}]
        set en [expr {$tt >= 1e-9 ? 1.2 : 0.0}]
        set slot [expr {int(floor(($tt - 5e-9) / 20e-9))}]
        set ph [expr {$tt - 5e-9 - $slot * 20e-9}]
        set pclk [expr {($tt >= 5e-9 && $slot < $n && $ph < 1.25e-9) ? 1.2 : 0.0}]
        set v [expr {($tt > 2e-9 && $tt < 2.2e-9) ? $glitch : 0.0}]
        if {$tt >= 5e-9 && $slot < $n} {
            set tp [expr {$ph - 0.6e-9}]
            if {abs($tp) < 1e-9} { set v [expr {$v + [lindex $amps $slot] / 4.0 * [g4 $tp 5.4e9]}] }
        }
        puts $fh "[format %.6e $tt] [format %.6e $v] $pclk $en"
    }
    close $fh
}
set wake [file join $root scripts wake_post.tcl]
wakefile [file join $tmp wake.txt] {0.05 0.15 0.24 0.25 0.25 0.25 0.25 0.25} 0.02
set rc [catch {exec tclsh $wake --file [file join $tmp wake.txt] --vdd 1.2 2>@1} out]
set tf [expr {[regexp {t_first_ns = (\S+)} $out -> x] ? $x : "none"}]
set gl [expr {[regexp {ant_glitch_mv = (\S+)} $out -> x] ? $x : "none"}]
# third pulse: rise at 45 ns, main peak 0.6 ns later; EN at 1 ns -> 44.6 ns
check "wake_post: t_first_ns reads 44.6" [expr {$rc == 0 && [near $tf 44.6 0.05]}] $out
check "wake_post: ant_glitch_mv reads 20" [expr {$rc == 0 && [near $gl 20.0 0.5]}] $out
# five pulses, the bench's record: the settled level is the median of the last three
wakefile [file join $tmp wake5.txt] {0.05 0.25 0.25 0.26 0.25} 0.0
set rc [catch {exec tclsh $wake --file [file join $tmp wake5.txt] --vdd 1.2 2>@1} out]
set tf [expr {[regexp {t_first_ns = (\S+)} $out -> x] ? $x : "none"}]
check "wake_post: five pulses, the second good: t_first_ns reads 24.6" [expr {$rc == 0 && [near $tf 24.6 0.05]}] $out
wakefile [file join $tmp wake4.txt] {0.05 0.25 0.25 0.25} 0.0
set rc [catch {exec tclsh $wake --file [file join $tmp wake4.txt] --vdd 1.2 2>@1} out]
check "wake_post: four pulses fail with no figure" [expr {$rc != 0 && ![regexp { = } $out]}] $out
foreach f {garbled_value.txt empty.txt no_such_file.txt} {
    set rc [catch {exec tclsh $wake --file [file join $cases $f] --vdd 1.2 2>@1} out]
    check "wake_post: fails on $f with no figure" [expr {$rc != 0 && ![regexp { = } $out]}] $out
}

# --- rate step: each pulse after the change against its spacing's settled pp ------------------------
# pulses (rise time, amplitude) with a G4 600 ps after each 1.25 ns pulse-clock rise
proc stepfile {file pulses} {
    set fh [open $file w]
    puts $fh "time v(ant) v(pclk)"
    set dt 5e-12
    set tend [expr {[lindex $pulses end 0] + 3e-9}]
    set steps [expr {int($tend / $dt)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set tt [expr {$k * $dt}]
        set v 0.0
        set pclk 0.0
        foreach p $pulses {
            lassign $p r a
            set ph [expr {$tt - $r}]
            if {$ph >= 0 && $ph < 1.25e-9} { set pclk 1.2 }
            set tp [expr {$ph - 0.6e-9}]
            if {abs($tp) < 0.6e-9} { set v [expr {$v + $a / 4.0 * [g4 $tp 5.4e9]}] }
        }
        puts $fh "[format %.6e $tt] [format %.6e $v] $pclk"
    }
    close $fh
}
proc steprun {file} {
    set rc [catch {exec tclsh [file join $::root scripts rate_step_post.tcl] --file $file --vdd 1.2 --step_ns 49 2>@1} out]
    set r [expr {[regexp {pp_over_ratio = (\S+)} $out -> x] ? $x : "none"}]
    return [list $rc $r $out]
}
# 400 MHz pulses of 0.1 to 48 ns, then 50 MHz pulses of 0.28 from 60 ns
set good {}
for {set r 30e-9} {$r < 49e-9} {set r [expr {$r + 2.5e-9}]} { lappend good [list $r 0.1] }
set bad $good
for {set r 60e-9} {$r < 150e-9} {set r [expr {$r + 20e-9}]} { lappend good [list $r 0.28] }
# the divider's old fault: two pulses after the change still 2.5 ns apart, at the 50 MHz amplitude
lappend bad {50e-9 0.28} {52.5e-9 0.28}
for {set r 60e-9} {$r < 150e-9} {set r [expr {$r + 20e-9}]} { lappend bad [list $r 0.28] }
stepfile [file join $tmp step_good.txt] $good
lassign [steprun [file join $tmp step_good.txt]] rc r out
check "rate_step_post: a clean change reads 1.0" [expr {$rc == 0 && [near $r 1.0 0.02]}] $out
stepfile [file join $tmp step_bad.txt] $bad
lassign [steprun [file join $tmp step_bad.txt]] rc r out
check "rate_step_post: 50 MHz amplitude at 400 MHz spacing reads 2.8" [expr {$rc == 0 && [near $r 2.8 0.06]}] $out
# one 50 MHz pulse 20% high, first or last but one: the worst is picked in both orders
foreach {label k} {"early" 0 "late" 2} {
    set p $good
    set i [expr {[llength $p] - 5 + $k}]
    lset p $i 1 [expr {1.2 * 0.28}]
    stepfile [file join $tmp step_hi.txt] $p
    lassign [steprun [file join $tmp step_hi.txt]] rc r out
    check "rate_step_post: a pulse 20% over reads 1.2 ($label)" [expr {$rc == 0 && [near $r 1.2 0.02]}] $out
}
foreach f {garbled_value.txt empty.txt no_such_file.txt} {
    lassign [steprun [file join $cases $f]] rc r out
    check "rate_step_post: fails on $f with no figure" [expr {$rc != 0 && $r eq "none"}] $out
}

puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
