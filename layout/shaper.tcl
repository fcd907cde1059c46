# ------------------------------------------------------------------------------------------------
# shaper.tcl                 the pulse shaper drawn in Magic
# ------------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile <kit magicrc> layout/shaper.tcl  (make layout)
# Writes build/gds/shaper.gds (or $SHAPER_GDS). Floorplan: design notes, shaper, "Floorplan of the
# drawn core".
#
# Three bands, each two device rows facing a routing channel: NMOS and every rppd on a VSS rail,
# PMOS under a VDDV rail, each row in local units from its rail towards the channel, so that the
# P row is the N row mirrored about the channel's centre line. Band A (bottom): kit cells, delay
# chain, taps. Band B (flipped, sharing A's VDDV rail): window gates and pre-drivers, slot by slot.
# Band C (sharing B's VSS rail): gate ramps, drivers, X divider and pre-bias, WIN buffer; Cc at
# its right. Every terminal rises on its own Metal2 column to one Metal3 track per net and band;
# P columns sit on a 0.96 um grid, N columns on the same grid shifted by 0.48 um, so no two meet.
# A net in two bands joins its tracks on a Metal4 column.

set PDK_ROOT $env(PDK_ROOT)
set GDSOUT [expr {[info exists env(SHAPER_GDS)] ? $env(SHAPER_GDS) : "build/gds/shaper.gds"}]

# --- rules used (um) ---
set CP   0.51      ;# finger pitch: cont 0.16, cont-gate 0.11 twice, gate 0.13
set LG   0.13      ;# gate length
set CG   0.96      ;# column grid
set TP   0.50      ;# track pitch
set RH   7.00      ;# row height, local: a 5 um finger and its gate strip
set M4P  0.60      ;# Metal4 column pitch

# --- state ---
set TERMS {}       ;# {band net x row ylocal}
set DEFER {}       ;# row shapes {band layer row x1 y1 x2 y2}
set RPPD {}        ;# {band x0 w l}
set NDEV 0
array set ORIENT {A nb B pb C nb}
set BAND A
foreach b {A B C} { set BX($b,n) 4.0 ; set BX($b,p) 4.0 ; set BC($b,n) -100 ; set BC($b,p) -100 }

load shaper -force
box values 0 0 0 0
snap internal

# ------------------------------------------------------------------------------------------------
# geometry helpers: local y (from the row's rail towards the channel) to absolute
# ------------------------------------------------------------------------------------------------
# Band b's bottom rail is at BASE(b) and its top rail at TOP(b); in band B the P row is at the
# bottom. Row shapes wait until every channel's height is known.
proc yabs {b row y} {
    global ORIENT BASE TOP
    set bottom [expr {$ORIENT($b) eq "nb" ? "n" : "p"}]
    if {$row eq $bottom} { return [expr {$BASE($b) + $y}] }
    return [expr {$TOP($b) - $y}]
}
proc r {layer row x1 y1 x2 y2} {
    lappend ::DEFER [list $::BAND $layer $row $x1 $y1 $x2 $y2]
}
proc rdraw {b layer row x1 y1 x2 y2} {
    set a [yabs $b $row $y1] ; set c [yabs $b $row $y2]
    if {$a > $c} { set t $a ; set a $c ; set c $t }
    box values [format %.3f $x1] [format %.3f $a] [format %.3f $x2] [format %.3f $c]
    paint $layer
}
proc ra {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}
# via1 with its Metal1 and Metal2 landing, centred at (x, local y)
proc v1 {row x y} {
    r m1 $row [expr {$x-0.105}] [expr {$y-0.145}] [expr {$x+0.105}] [expr {$y+0.145}]
    r m2 $row [expr {$x-0.10}] [expr {$y-0.145}] [expr {$x+0.10}] [expr {$y+0.145}]
    r via1 $row [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
}
# next free column at or right of x on this row's grid, in the current band
proc col {row x} {
    global CG BC BAND
    set off [expr {$row eq "p" ? 0.0 : 0.48}]
    set k [expr {int(ceil(($x - $off)/$CG - 1e-6))}]
    set c [expr {$k*$CG + $off}]
    while {$c < $BC($BAND,$row) + $CG - 1e-6} { set c [expr {$c + $CG}] }
    set BC($BAND,$row) $c
    return $c
}
# a terminal: Metal2 column from local y to the net's track
proc term {net row x y} {
    lappend ::TERMS [list $::BAND $net $x $row $y]
}
proc rail {row} { return [expr {$row eq "n" ? "VSS" : "VDDV"}] }
# the current band's next free x of each row
proc band {b} {
    global BAND BX XN XP
    if {[info exists XN]} { set BX($BAND,n) $XN ; set BX($BAND,p) $XP }
    set BAND $b
    set XN $BX($b,n) ; set XP $BX($b,p)
}
band A

# ------------------------------------------------------------------------------------------------
# MOS: nf fingers of width wf, gate strip on the channel side, even stripes source, odd drain
# ------------------------------------------------------------------------------------------------
# nets: d g s. A source or drain on the row's rail runs to it on Metal1; any other gets a Metal2
# strap (drain at 3/4 of the finger, source at 1/4) and a column; a source column sits right of
# the drain strap so that the two never cross.
proc mos {row d g s w nf} {
    global CP LG XN XP RH
    upvar #0 [expr {$row eq "n" ? "XN" : "XP"}] X
    set wf [expr {double($w)/$nf}]
    if {$wf > 5.0 + 1e-6} { error "finger $wf um over the row's 5 um" }
    set x0 $X
    set dtype [expr {$row eq "n" ? "ndiff" : "pdiff"}]
    set gtype [expr {$row eq "n" ? "nmos" : "pmos"}]
    set ctype [expr {$row eq "n" ? "ndc" : "pdc"}]
    set rl [rail $row]
    # the device hangs from the channel side: its gate strip ends 0.45 um short of the channel
    set Y0 [expr {round(200*($RH - 1.0 - $wf))/200.0}]
    set yt [expr {$Y0 + $wf}]
    set xr [expr {$x0 + 0.30 + $nf*$CP}]
    # diffusion, gates, contacts
    r $dtype $row $x0 $Y0 $xr $yt
    for {set j 0} {$j < $nf} {incr j} {
        set xg [expr {$x0 + 0.34 + $j*$CP}]
        r $gtype $row $xg $Y0 [expr {$xg+$LG}] $yt
        r poly $row $xg [expr {$Y0-0.18}] [expr {$xg+$LG}] $Y0
        r poly $row $xg $yt [expr {$xg+$LG}] [expr {$yt+0.25}]
    }
    set xg0 [expr {$x0 + 0.34 + 0.065}]
    set xg1 [expr {$x0 + 0.34 + ($nf-1)*$CP + 0.065}]
    # gate strip: poly bar, a contact on each finger, Metal1 over it
    set yb [expr {$yt + 0.25}]
    r poly $row [expr {$xg0-0.15}] $yb [expr {$xg1+0.15}] [expr {$yb+0.30}]
    for {set j 0} {$j < $nf} {incr j} {
        set xc [expr {$xg0 + $j*$CP}]
        r pc $row [expr {$xc-0.08}] [expr {$yb+0.07}] [expr {$xc+0.08}] [expr {$yb+0.23}]
    }
    set ys [expr {$yb + 0.15}]
    # stripes
    set dx {} ; set sx {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x0 + 0.07 + $i*$CP}]
        r $ctype $row $xs [expr {$Y0+0.07}] [expr {$xs+0.16}] [expr {$yt-0.07}]
        r m1 $row $xs [expr {$Y0+0.02}] [expr {$xs+0.16}] [expr {$yt-0.02}]
        if {$i % 2 == 0} { lappend sx [expr {$xs+0.08}] } else { lappend dx [expr {$xs+0.08}] }
    }
    set right $xr
    # gate
    if {$g eq $rl} {
        # dummy: gate strip to the rail across its own rail-tied stripes
        set c [expr {($xg0+$xg1)/2.0}]
        r m1 $row [expr {$xg0-0.15}] $yb [expr {$xg1+0.15}] [expr {$yb+0.30}]
        v1 $row $c $ys
        r m2 $row [expr {$c-0.10}] 0 [expr {$c+0.10}] $ys
        v1 $row $c 0
    } else {
        set c [col $row [expr {$xg0-0.05}]]
        r m1 $row [expr {min($xg0-0.15,$c-0.15)}] $yb [expr {max($xg1+0.15,$c+0.15)}] [expr {$yb+0.30}]
        v1 $row $c $ys
        term $g $row $c $ys
        set right [expr {max($right, $c+0.30)}]
    }
    # drain and source
    foreach {net xs yf} [list $d $dx 0.75 $s $sx 0.25] {
        if {$net eq $rl} {
            foreach x $xs { r m1 $row [expr {$x-0.08}] -0.3 [expr {$x+0.08}] [expr {$Y0+0.02}] }
            continue
        }
        set ym [expr {round(100*($Y0 + $yf*$wf))/100.0}]
        if {$wf < 1.2} { set ym [expr {round(100*($Y0 + ($yf > 0.5 ? 0.70 : 0.30)*$wf))/100.0}] }
        foreach x $xs { v1 $row $x $ym }
        set xa [lindex $xs 0] ; set xb [lindex $xs end]
        if {$yf < 0.5 && $d ne $rl} {
            # source column right of the drain strap
            set c [col $row [expr {$xdr + 0.60}]]
        } else {
            set c [col $row [expr {$xa - 0.05}]]
        }
        set xa [expr {min($xa,$c)}] ; set xb [expr {max($xb,$c)}]
        r m2 $row [expr {$xa-0.15}] [expr {$ym-0.145}] [expr {$xb+0.15}] [expr {$ym+0.145}]
        term $net $row $c $ym
        set xdr [expr {$xb + 0.15}]
        set right [expr {max($right, $c+0.30)}]
    }
    set X [expr {$right + 0.60}]
}

# ------------------------------------------------------------------------------------------------
# rppd, N row, upright: head a on the channel side, head b on the rail side
# ------------------------------------------------------------------------------------------------
# The kit's generator draws it (guard 0, bar 0) at the end; its Metal2 head pads span w/2-0.07
# each side. Head b rises on a column right of the body. A head on VSS drops to the rail.
proc rppd_cell {x0 w l y0} {
    lappend ::RPPD [list $::BAND $x0 $w $l $y0]
    incr ::NDEV
}
# local y of the cell's lower edge: the channel-side head ends 0.45 um short of the channel
proc rppd_y0 {l} { global RH ; return [expr {round(200*($RH - 0.45 - $l - 0.86))/200.0}] }
proc rppd_head {net cx hw y side} {
    if {$net eq "VSS"} {
        r m2 n [expr {$cx-0.10}] 0 [expr {$cx+0.10}] $y
        v1 n $cx 0
        return [expr {$cx + 0.30}]
    }
    if {$side eq "rail"} {
        set c [col n [expr {$cx + $hw + 0.31}]]
    } else {
        set c [col n [expr {$cx - $hw + 0.10}]]
    }
    r m2 n [expr {min($cx-$hw,$c-0.10)}] [expr {$y-0.185}] [expr {max($cx+$hw,$c+0.10)}] [expr {$y+0.185}]
    term $net n $c $y
    return [expr {$c + 0.30}]
}
proc rppd {a b w l} {
    global XN
    set x0 $XN
    set y0 [rppd_y0 $l]
    rppd_cell $x0 $w $l $y0
    set cx [expr {$x0 + $w/2.0}]
    set hw [expr {$w/2.0 - 0.07}]
    set ya [expr {$y0 + 0.43 + $l + 0.24}]
    set yb [expr {$y0 + 0.19}]
    set right [expr {$cx + $w/2.0 + 0.18}]
    set right [expr {max($right, [rppd_head $a $cx $hw $ya chan])}]
    set right [expr {max($right, [rppd_head $b $cx $hw $yb rail])}]
    set XN [expr {$right + 0.70}]
    return $cx
}

# a long rppd as n upright segments in series (serpentine on Metal2)
proc rppd_series {a b w l n} {
    global XN
    set ls [expr {double($l)/$n}]
    set y0 [rppd_y0 $ls]
    set ya [expr {$y0 + 0.43 + $ls + 0.24}]
    set yb [expr {$y0 + 0.19}]
    set hw [expr {$w/2.0 - 0.07}]
    set prev ""
    for {set k 0} {$k < $n} {incr k} {
        set x0 $XN
        rppd_cell $x0 $w $ls $y0
        set cx [expr {$x0 + $w/2.0}]
        if {$prev ne ""} {
            # join to the previous segment: rail side after an odd count, channel side after even
            set y [expr {$k % 2 ? $yb : $ya}]
            r m2 n [expr {$prev-$hw}] [expr {$y-0.185}] [expr {$cx+$hw}] [expr {$y+0.185}]
        }
        set XN [expr {$cx + $w/2.0 + 1.0}]
        if {$k == 0} { set first $cx }
        set prev $cx
    }
    # ends: first segment's channel head, last segment's free head
    set yl [expr {$n % 2 ? $yb : $ya}]
    set side [expr {$n % 2 ? "rail" : "chan"}]
    rppd_head $a $first $hw $ya chan
    set XN [expr {max($XN, [rppd_head $b $prev $hw $yl $side] + 0.70)}]
}

# both rows continue from the same x
proc align {{gap 0.0}} {
    global XN XP
    set x [expr {max($XN,$XP) + $gap}]
    set XN $x ; set XP $x
}

# ------------------------------------------------------------------------------------------------
# delay stage: rppd into an inverter
proc stage {k in out} {
    align
    rppd $in s${k}_r 0.5 1.8
    mos p $out s${k}_r VDDV 8.5 2
    mos n $out s${k}_r VSS 4 1
}
# tap: three inverters on a chain node
proc tap {k c} {
    align
    mos p tp$k $c VDDV 11 3
    mos n tp$k $c VSS 6 2
    align
    mos p tn$k tp$k VDDV 20 5
    mos n tn$k tp$k VSS 11 3
    align
    mos p tz$k tn$k VDDV 7 2
    mos n tz$k tn$k VSS 4 1
}
# window gate: NAND3 of two taps and the family's enable, with hold-off and clamp
proc window {name a b en f wn ngn wpa wpb ngpb} {
    align
    mos n $f $a ${name}_i1 $wn $ngn
    mos n ${name}_i1 $b ${name}_i2 $wn $ngn
    mos n ${name}_i2 $en VSS 10 3
    mos p $f $a VDDV $wpa 1
    mos p $f $b VDDV $wpb $ngpb
    mos p $f $en VDDV 0.5 1
    mos p ${name}_i2 $en VDDV 0.5 1
}
# P pre-driver: inverter, then the PMOS and NMOS of the ramp (ramp rppd in the ramp array)
proc predrv_p {name f g h wni ngni wpi ngpi wn ngn wp ngp} {
    align
    mos p ${name}_e $f VDDV $wpi $ngpi
    mos n ${name}_e $f VSS $wni $ngni
    align
    mos p $g ${name}_e VDDV $wp $ngp
    mos n $h ${name}_e VSS $wn $ngn
}
proc predrv_n {name f g h wn ngn wp ngp} {
    align
    mos p $h $f VDDV $wp $ngp
    mos n $g $f VSS $wn $ngn
}

# ------------------------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------------------------
# --- band A: kit cells on the VSS rail at the left, then the delay chain and its taps ---
gds readonly true
gds read $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load shaper
# pin: net, via point in the cell (on the 5 nm grid, clear of the neighbouring pins' columns)
set STD {
    xfire sg13g2_nand2_2 2.88 {A PCLK 1.98 1.855 B pregb 0.96 1.67 Y q0 1.44 2.0}
    xgate sg13g2_nand3_1 2.40 {C cd 0.475 1.70 B q0 1.03 1.70 Y pregb 1.60 1.10 A PRE 2.05 1.70}
    xflop sg13g2_dfrbp_1 13.92 {D DATA 0.43 1.48 RESET_B pregb 2.45 1.74 CLK PCLK 6.72 1.68 Q_N polb 11.53 1.255 Q pol 13.35 2.625}
    xpb sg13g2_nor2_1 1.92 {A RSTN 0.515 1.685 Y pbon 1.02 0.90 B pregb 1.47 1.685}
    xpbb sg13g2_inv_1 1.44 {A pbon 0.47 1.685 Y pbonb 0.97 1.90}
    xspn sg13g2_inv_4 2.88 {A pol 1.24 1.71 Y pn 2.39 1.70}
    xspp sg13g2_inv_4 2.88 {A polb 1.24 1.71 Y pp 2.39 1.70}
}
set x 0.0
foreach {inst cell w pins} $STD {
    box values $x 0 $x 0
    getcell $cell
    identify $inst
    foreach {pin net px py} $pins {
        set cx [expr {$x+$px}]
        ra m2 [expr {$cx-0.10}] [expr {$py-0.145}] [expr {$cx+0.10}] [expr {$py+0.145}]
        ra via1 [expr {$cx-0.10}] [expr {$py-0.10}] [expr {$cx+0.10}] [expr {$py+0.10}]
        term $net n $cx $py
    }
    set x [expr {$x + $w}]
}
set XSTD $x
set XN [expr {$XSTD + 3.0}] ; set XP $XN
set BC(A,n) $XN ; set BC(A,p) $XN

# delay chain and taps (the chain's rppd 0.5 x 1.8 um, upright, each between its own inverters)
foreach {k i o} {1 q0 q1 2 q1 q2 3 q2 q3 4 q3 q4 5 q4 c0} { stage $k $i $o }
foreach {k i o} {6 c0 c1 7 c1 c2 8 c2 c3 9 c3 c4 10 c4 cd} {
    tap [expr {$k-6}] $i
    stage $k $i $o
}
# balancing loads on tp0, tn4 (two) and tz0
align
foreach net {tp0 tn4 tn4 tz0} {
    mos p VDDV $net VDDV 4 1
    mos n VSS $net VSS 7 2
    align
}

# --- band B: each slot's window gates, pre-drivers and ramps beside the drivers ---
# Slots 1-2 left of the drivers, slots 3-4 right of them in mirror order, so that every gate path
# is short and slot k's P and N paths run side by side.
band B
window wp1 tn0 tn1 pp fp1 7 2 2 8 2
window wn1 tn0 tn1 pn fn1 7 2 2 8 2
predrv_p pp1 fp1 gp1 hp1 1.8 1 3.6 1 1.8 1 5 2
predrv_n pn1 fn1 gn1 hn1 1.8 1 2.4 1
window wp2 tp1 tp2 pn fp2 7 2 2 8 2
window wn2 tz1 tz2 pp fn2 7 2 2 8 2
predrv_p pp2 fp2 gp2 hp2 2.8 1 7.2 2 4.2 2 7 2
predrv_n pn2 fn2 gn2 hn2 4.6 2 5.5 2
# gate ramps of slots 1-2, upright, same orientation, a dummy at each end
align 0.5
rppd VSS VSS 1 1.5
foreach {h g w l} {hp1 gp1 1 2.0 hn1 gn1 1 3.0 hp2 gp2 1 1.5 hn2 gn2 1 2.0} { rppd $h $g $w $l }
rppd VSS VSS 1 1.5
# drivers: slot k's PMOS over its NMOS, mirrored about X in the channel; a dummy at each end
align
mos p VDDV VDDV VDDV 2 1
mos n VSS VSS VSS 2 1
foreach {k wp ngp wn ngn} {1 10.2 3 4.32 2 2 27 7 12.48 4 3 43.2 11 19.2 5 4 27 7 12.48 4} {
    align
    mos p X gp$k VDDV $wp $ngp
    mos n X gn$k VSS $wn $ngn
}
align
mos p VDDV VDDV VDDV 2 1
mos n VSS VSS VSS 2 1
# gate ramps of slots 3-4
align 0.5
rppd VSS VSS 1 1.5
foreach {h g w l} {hp3 gp3 1.5 1.0 hn3 gn3 2.5 1.7 hp4 gp4 1 1.5 hn4 gn4 1 1.8} { rppd $h $g $w $l }
rppd VSS VSS 1 1.5
# slots 3-4, mirror order
predrv_n pn3 fn3 gn3 hn3 6.8 2 6 2
predrv_p pp3 fp3 gp3 hp3 7 2 14 4 9 3 16 4
window wn3 tn2 tn3 pn fn3 9.8 3 2.5 10 2
window wp3 tn2 tn3 pp fp3 9.8 3 2.5 10 2
predrv_n pn4 fn4 gn4 hn4 4.6 2 5 2
predrv_p pp4 fp4 gp4 hp4 2.55 1 7.5 2 3.2 1 7 2
window wn4 tz3 tz4 pp fn4 7 2 2 8 2
window wp4 tp3 tp4 pn fp4 7 2 2 8 2
align 1.0

# --- band C: X divider, pre-bias, WIN buffer ---
band C
set c [col p $XP]
term VDDV p $c 0
r m2 p [expr {$c-0.10}] 0 [expr {$c+0.10}] 0.3
v1 p $c 0
set XP [expr {$c + 1.0}]
# divider: 19 um rppd as 4.75 and 3.8 um segments, the VSS end on the rail side
rppd_series VDDV X 1 19 4
rppd_series X VSS 1 19 5
# pre-bias halves (5 um rppd as two segments) and their switches
align 1.0
rppd_series xst X 1 5 2
rppd_series X xsb 1 5 2
mos p xst pbonb VDDV 8 2
mos n xsb pbon VSS 4 1
# WIN buffer
align
mos p WIN hp3 VDDV 3 1
mos n WIN hp3 VSS 1.5 1
align 1.0
band C

# ------------------------------------------------------------------------------------------------
# channels: one Metal3 track a net and band; Metal4 columns join a net's bands
# ------------------------------------------------------------------------------------------------
set XEND 0
foreach b {A B C} { set XEND [expr {max($XEND, $BX($b,n), $BX($b,p))}] }
foreach t $TERMS {
    lassign $t b net x row y
    lappend NET($b,$net) [list $x $row $y]
    set INB($net,$b) 1
}
# Cc's strap: midway along the drivers' X columns
set xs [lsort -real [lmap t $NET(B,X) {lindex $t 0}]]
set CCXS [expr {round(([lindex $xs 0] + [lindex $xs end])/2.0/$M4P)*$M4P}]
# Metal4 column of each net in two or more bands: near the middle of its terminals
set M4USED [list [expr {$CCXS-$M4P}] $CCXS [expr {$CCXS+$M4P}]]
foreach key [lsort [array names NET]] {
    lassign [split $key ,] b net
    lappend NETX($net) {*}[lmap t $NET($key) {lindex $t 0}]
}
foreach net [lsort [array names NETX]] {
    set bs [lmap b {A B C} {expr {[info exists INB($net,$b)] ? $b : [continue]}}]
    if {[llength $bs] < 2} continue
    set xs [lsort -real $NETX($net)]
    set xm [lindex $xs [expr {[llength $xs]/2}]]
    set xm [expr {round($xm/$M4P)*$M4P}]
    for {set d 0} {1} {incr d} {
        set ok 0
        foreach xc [list [expr {$xm + $d*$M4P}] [expr {$xm - $d*$M4P}]] {
            if {$xc < 1.0 || $xc > $XEND} continue
            if {[lsearch -real -exact $M4USED $xc] < 0} { set ok 1 ; break }
        }
        if {$ok} break
    }
    lappend M4USED $xc
    set M4($net) [list $xc $bs]
    foreach b $bs { lappend NET($b,$net) [list $xc m4 0] }
}

proc span {b net} {
    global NET
    set xs [lsort -real [lmap t $NET($b,$net) {lindex $t 0}]]
    set a [expr {[lindex $xs 0]-0.35}] ; set c [expr {[lindex $xs end]+0.35}]
    if {$c - $a < 1.0} { set c [expr {$a + 1.0}] }
    return [list $a $c]
}
proc fits {t a c} {
    global OCC
    if {![info exists OCC($t)]} { return 1 }
    foreach iv $OCC($t) {
        lassign $iv p q
        if {$a < $q + 0.3 && $p < $c + 0.3} { return 0 }
    }
    return 1
}
# the fewest tracks (odd, X in band B's middle) that take every net of band b
proc assign {b nt} {
    global NET TRK OCC
    array unset OCC
    set tx [expr {($nt-1)/2}]
    set pin {}
    if {$b eq "B"} {
        lappend pin X $tx
        foreach k {1 2 3 4} { lappend pin gp$k [expr {$tx+$k}] gn$k [expr {$tx-$k}] }
    }
    array set PIN $pin
    set order {}
    foreach key [array names NET $b,*] {
        set net [lindex [split $key ,] 1]
        lassign [span $b $net] p q
        if {[info exists PIN($net)]} { set TRK($b,$net) $PIN($net) ; lappend OCC($PIN($net)) [list $p $q] }
        lappend order [list $net $p $q]
    }
    foreach e [lsort -real -index 1 $order] {
        lassign $e net p q
        if {[info exists PIN($net)]} continue
        for {set t 0} {$t < $nt} {incr t} {
            if {[fits $t $p $q]} break
        }
        if {$t >= $nt} { return 0 }
        set TRK($b,$net) $t
        lappend OCC($t) [list $p $q]
    }
    return 1
}
set y 0.0
foreach b {A B C} {
    for {set nt 9} {![assign $b $nt]} {incr nt 2} {
        if {$nt > 99} { error "band $b: no fit in 99 tracks" }
    }
    set NT($b) $nt
    set BASE($b) $y
    set YC($b) [expr {$y + $RH}]
    set TOP($b) [expr {$y + $RH + 0.6 + ($nt-1)*$TP + $RH}]
    set y $TOP($b)
    puts "band $b: [llength [array names NET $b,*]] nets on $nt tracks, rails at $BASE($b) and $TOP($b)"
}
proc ytrk {b t} { global YC TP ; return [expr {$YC($b) + 0.3 + $t*$TP}] }

# rows, then each band's tracks and columns
foreach d $DEFER { rdraw {*}$d }
set NR 0
foreach e $RPPD {
    lassign $e b x0 w l y0
    if {$ORIENT($b) eq "nb"} { set yb [expr {$BASE($b) + $y0}] } else { set yb [expr {$TOP($b) - $y0 - $l - 0.86}] }
    box values $x0 $yb $x0 $yb
    magic::gencell sg13g2::rppd [format R%d [incr NR]] w $w l $l guard 0 bar 0
}
foreach key [array names NET] {
    lassign [split $key ,] b net
    set ty [ytrk $b $TRK($key)]
    lassign [span $b $net] p q
    ra m3 [expr {$p+0.1}] [expr {$ty-0.10}] [expr {$q-0.1}] [expr {$ty+0.10}]
    foreach t $NET($key) {
        lassign $t x row y
        if {$row eq "m4"} {
            ra via3 [expr {$x-0.10}] [expr {$ty-0.10}] [expr {$x+0.10}] [expr {$ty+0.10}]
            continue
        }
        set y [yabs $b $row $y]
        if {$y < $ty} { set y1 $y ; set y2 [expr {$ty+0.15}] } else { set y1 [expr {$ty-0.15}] ; set y2 $y }
        ra m2 [expr {$x-0.10}] $y1 [expr {$x+0.10}] $y2
        ra via2 [expr {$x-0.10}] [expr {$ty-0.10}] [expr {$x+0.10}] [expr {$ty+0.10}]
    }
}
foreach net [array names M4] {
    lassign $M4($net) x bs
    set ys [lmap b $bs {ytrk $b $TRK($b,$net)}]
    set ys [lsort -real $ys]
    ra m4 [expr {$x-0.10}] [expr {[lindex $ys 0]-0.15}] [expr {$x+0.10}] [expr {[lindex $ys end]+0.15}]
}
puts "Metal4 columns: [array size M4]"

# ------------------------------------------------------------------------------------------------
# rails, ties, wells, supply straps
# ------------------------------------------------------------------------------------------------
# VSS at BASE(A) and TOP(B), VDDV at TOP(A) and TOP(C): Metal1 1.2 um over a continuous tie
# (LU.b: every NMOS within 8 um of one). Straps at both ends join the rails of a net.
set XL -4.2
set XR [expr {$XEND + 0.5}]
proc tie {net y x1 x2} {
    ra m1 $x1 [expr {$y-0.6}] $x2 [expr {$y+0.6}]
    if {$net eq "VSS"} { set d psd ; set c psc } else { set d nsd ; set c nsc }
    ra $d [expr {$x1+0.6}] [expr {$y-0.3}] [expr {$x2-0.6}] [expr {$y+0.3}]
    ra $c [expr {$x1+0.7}] [expr {$y-0.08}] [expr {$x2-0.7}] [expr {$y+0.08}]
}
# the kit cells' VSS rail (0.44 um) continues left of them to the strap
ra m1 $XL -0.22 0 0.22
tie VSS 0 $XSTD [expr {$XR+2.8}]
tie VDDV $TOP(A) $XL [expr {$XR+2.8}]
tie VSS $TOP(B) $XL [expr {$XR+2.8}]
tie VDDV $TOP(C) $XL [expr {$XR+2.8}]
ra nwell [expr {$XL-0.4}] [expr {$TOP(A)-$RH+0.4}] [expr {$XR+3.2}] [expr {$TOP(A)+$RH-0.4}]
ra nwell [expr {$XL-0.4}] [expr {$TOP(C)-$RH+0.4}] [expr {$XR+3.2}] [expr {$TOP(C)+0.9}]
# kit cells' VDD rail to the VDDV strap
ra m1 -2.6 3.56 0 4.0
proc strap {x y1 y2 ys} {
    ra m2 $x [expr {$y1-0.5}] [expr {$x+1.0}] [expr {$y2+0.5}]
    foreach y $ys {
        ra via1 [expr {$x+0.1}] [expr {$y-0.15}] [expr {$x+0.9}] [expr {$y+0.15}]
    }
}
strap -4.0 0 $TOP(B) [list 0 $TOP(B)]
strap -2.5 3.78 $TOP(C) [list 3.78 $TOP(A) $TOP(C)]
strap $XR 0 $TOP(B) [list 0 $TOP(B)]
strap [expr {$XR+1.6}] $TOP(A) $TOP(C) [list $TOP(A) $TOP(C)]

# ------------------------------------------------------------------------------------------------
# Cc: 34 x 34 um cmim over the drivers, bottom plate (Metal5) on X, top plate (TopMetal1) on ANT
# ------------------------------------------------------------------------------------------------
# Its lower edge sits 2 um above X's track, midway along the drivers; a Metal4 strap from the
# track meets a Metal5 tab below the MIM, so that no Via4 lies under it.
set ty [ytrk B $TRK(B,X)]
set bx [expr {$CCXS - 17.6}]
set by [expr {$ty + 2.0}]
box values $bx $by $bx $by
magic::gencell sg13g2::cap_cmim CC w 34 l 34 wmax 40 lmax 40
set CCX [expr {$bx + 17.6}]
ra via3 [expr {$CCXS-0.5}] [expr {$ty-0.10}] [expr {$CCXS+0.5}] [expr {$ty+0.10}]
ra m3 [expr {$CCXS-0.55}] [expr {$ty-0.10}] [expr {$CCXS+0.55}] [expr {$ty+0.10}]
ra m4 [expr {$CCXS-0.55}] [expr {$ty-0.15}] [expr {$CCXS+0.55}] [expr {$by-0.3}]
ra via4 [expr {$CCXS-0.45}] [expr {$by-1.3}] [expr {$CCXS+0.45}] [expr {$by-0.5}]
ra m5 [expr {$CCXS-0.6}] [expr {$by-1.5}] [expr {$CCXS+0.6}] [expr {$by+0.3}]

# ------------------------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------------------------
proc port_label {name layer x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
    port make
}
port_label VSS m1 [expr {$XSTD+1.0}] 0
port_label VDDV m1 [expr {$XSTD+1.0}] $TOP(A)
foreach {b net} {A PCLK A DATA A PRE A RSTN C WIN} {
    lassign [span $b $net] p q
    port_label $net m3 [expr {$p+0.25}] [ytrk $b $TRK($b,$net)]
}
# ANT's label needs a TopMetal1 shape of the top cell: a patch on the top plate
ra m6 [expr {$CCX-1.0}] [expr {$by+16.6}] [expr {$CCX+1.0}] [expr {$by+18.6}]
port_label ANT m6 $CCX [expr {$by + 17.6}]

# ------------------------------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------------------------------
select top cell
puts "shaper: [box values] (um), $NDEV rppd"
file mkdir [file dirname $GDSOUT]
if {[catch {gds write $GDSOUT} e]} { puts "gds write failed: $e" ; exit 1 }
quit -noprompt
