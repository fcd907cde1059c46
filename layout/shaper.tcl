# ------------------------------------------------------------------------------------------------
# shaper.tcl                 the pulse shaper drawn in Magic
# ------------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile <kit magicrc> layout/shaper.tcl  (make layout)
# Writes build/gds/shaper.gds (or $SHAPER_GDS); SHAPER_DRC=1 also prints Magic's own DRC count.
# Floorplan: design notes, shaper layout, "Drawn core".
#
# Five rows, mirrored about the delay chain (bottom to top): NMOS drivers, N-path band, chain band,
# P-path band, PMOS drivers. A band is a PMOS row and an NMOS row facing a 0.8 um gap that holds
# the shared poly gate of each P/N pair; drains that meet join on Metal1 straight across the gap,
# multi-finger drains on a Metal2 strap along the gap edge. Slot k is a 17 um slice, alike in
# both path bands: window gate, pre-driver, gate ramp, substrate tie, with its driver right over
# (P) or under (N) its pre-driver. Tap k sits under slot k in the chain band. Long nets: Metal3
# along a band, Metal4 across bands, X on Metal5. Left block: kit cells, chain head, pre-bias,
# X divider. Cc stands right of the core.

set PDK_ROOT $env(PDK_ROOT)
set GDSOUT [expr {[info exists env(SHAPER_GDS)] ? $env(SHAPER_GDS) : "build/gds/shaper.gds"}]

load shaper -force
box values 0 0 0 0
snap internal

# ------------------------------------------------------------------------------------------------
# primitives (um, on the 5 nm grid)
# ------------------------------------------------------------------------------------------------
proc g5 {v} { expr {round($v*200.0)/200.0} }
proc R {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    box values [format %.3f [g5 $x1]] [format %.3f [g5 $y1]] [format %.3f [g5 $x2]] [format %.3f [g5 $y2]]
    paint $layer
}
# wires by centre line, 0.2 um unless told; ends reach half a width past (square joins)
proc wh {layer y x1 x2 {w 0.2}} {
    set h [expr {$w/2.0}]
    R $layer [expr {min($x1,$x2)-$h}] [expr {$y-$h}] [expr {max($x1,$x2)+$h}] [expr {$y+$h}]
}
proc wv {layer x y1 y2 {w 0.2}} {
    set h [expr {$w/2.0}]
    R $layer [expr {$x-$h}] [expr {min($y1,$y2)-$h}] [expr {$x+$h}] [expr {max($y1,$y2)+$h}]
}
# vias with their landings; v1's Metal1 landing fits a 0.16 um stripe
proc v1 {x y} {
    R m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via1 [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
}
proc vn {n x y} {
    set lo [lindex {- m1 m2 m3 m4} $n] ; set hi [lindex {- m2 m3 m4 m5} $n]
    R $lo [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R $hi [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via$n [expr {$x-0.10}] [expr {$y-0.10}] [expr {$x+0.10}] [expr {$y+0.10}]
}
# stacked vias from Metal a to Metal b; a stack reaching Metal4 is registered under net
proc stack {x y a b {net ""}} {
    for {set n $a} {$n < $b} {incr n} { if {$n == 1} { v1 $x $y } else { vn $n $x $y } }
    if {$net ne "" && $b >= 4} { m4reg $net $x $y $y }
}
# Metal4 column register and check: two nets' columns (0.4 um landings) 0.65 um apart or more.
# A short here passes DRC and shows only in LVS (design notes, shaper layout 5).
set M4COL {}
proc m4reg {net x y1 y2} { lappend ::M4COL [list $net $x [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]] }
proc m4check {} {
    set n [llength $::M4COL]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::M4COL $i] na xa a1 a2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $::M4COL $j] nb xb b1 b2
            if {$na eq $nb || abs($xa-$xb) >= 0.65} continue
            if {$a1 < $b2 + 0.65 && $b1 < $a2 + 0.65} { error "Metal4: $na at $xa and $nb at $xb meet" }
        }
    }
}

# ------------------------------------------------------------------------------------------------
# bands: a gap centre YC, the N row's side SN (+1 above the gap), each row's depth to its rail
# ------------------------------------------------------------------------------------------------
# Row distance d runs from the row's gap edge (d = 0) to its rail (d = H). The 0.8 um gap holds
# one 0.3 um poly bar per shared gate, its contact on the centre line (Cnt.e 0.14 from either
# diffusion) and the well edge (NW.c, NW.d 0.31).
set GAP 0.4        ;# half gap
proc Y {b row d} {
    global YC SN GAP
    set s [expr {$row eq "n" ? $SN($b) : -$SN($b)}]
    expr {$YC($b) + $s*($GAP + $d)}
}
proc RR {b row layer x1 d1 x2 d2} { R $layer $x1 [Y $b $row $d1] $x2 [Y $b $row $d2] }
proc railnet {row} { expr {$row eq "n" ? "VSS" : "VDDV"} }

# strip: one diffusion of equal fingers; seq = stripe, gate, stripe, ...; returns stripe centres.
# reach (net d ...): a signal stripe contacted only from the gap edge to d, so that its Metal1
# runs beside the rail stripes for that length only (some 20 ohm more drain resistance).
proc strip {b row x0 wf seq {reach {}}} {
    global H
    set nf [expr {([llength $seq]-1)/2}]
    set wf [g5 $wf]
    if {$row eq "n"} { lassign {ndiff nmos ndc} dt gt ct } else { lassign {pdiff pmos pdc} dt gt ct }
    RR $b $row $dt $x0 0 [expr {$x0 + 0.30 + $nf*0.51}] $wf
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + 0.07 + $i*0.51}]
        set net [lindex $seq [expr {2*$i}]]
        set dm $wf
        if {[dict exists $reach $net]} { set dm [expr {min($wf, [dict get $reach $net])}] }
        RR $b $row $ct $x 0.07 [expr {$x+0.16}] [expr {$dm-0.07}]
        RR $b $row m1 $x 0.02 [expr {$x+0.16}] [expr {$dm-0.02}]
        if {$net eq [railnet $row]} {
            RR $b $row m1 $x [expr {$wf-0.1}] [expr {$x+0.16}] $H($b,$row)
        }
        lappend xs [expr {$x + 0.08}]
    }
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$x0 + 0.34 + $j*0.51}]
        RR $b $row $gt $x 0 [expr {$x+0.13}] $wf
        RR $b $row poly $x $wf [expr {$x+0.13}] [expr {$wf+0.18}]
        RR $b $row poly $x -0.25 [expr {$x+0.13}] 0
    }
    return $xs
}
# right end of a strip of nf fingers
proc send {x0 nf} { expr {$x0 + 0.30 + $nf*0.51} }
# inverter-like sequence: nf fingers of gate g between rail r and output o, rail first
proc iseq {r g o nf} {
    set s [list $r]
    for {set j 0} {$j < $nf} {incr j} { lappend s $g [expr {$j % 2 ? $r : $o}] }
    return $s
}
# bar: the gap's poly from x1 to x2, one contact and its Metal1 landing at xc
proc bar {b x1 x2 xc} {
    global YC
    set y $YC($b)
    R poly $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
    R pc [expr {$xc-0.08}] [expr {$y-0.08}] [expr {$xc+0.08}] [expr {$y+0.08}]
    R m1 [expr {$xc-0.13}] [expr {$y-0.18}] [expr {$xc+0.13}] [expr {$y+0.18}]
}
# link: Metal1 straight across the gap between the N and P stripes at x
proc link {b x} { R m1 [expr {$x-0.08}] [Y $b n 0.02] [expr {$x+0.08}] [Y $b p 0.02] }
# gap Metal1 on the centre line
proc gm1 {b x1 x2} { global YC ; wh m1 $YC($b) $x1 $x2 }
# strap: Metal2 along a row at distance d over the stripes xs (a via on each), reaching xa..xb
proc strap {b row d xs {xa ""} {xb ""}} {
    set lo [lindex [lsort -real $xs] 0] ; set hi [lindex [lsort -real $xs] end]
    if {$xa ne ""} { set lo [expr {min($lo,$xa)}] }
    if {$xb ne ""} { set hi [expr {max($hi,$xb)}] }
    set y [Y $b $row $d]
    R m2 [expr {$lo-0.15}] [expr {$y-0.15}] [expr {$hi+0.15}] [expr {$y+0.15}]
    foreach x $xs { v1 $x $y }
}
# Metal2 from a strap at (x, row d) to the bar contact at x on the gap centre line
proc drop {b row d x} {
    global YC
    wv m2 $x [Y $b $row $d] $YC($b)
    v1 $x $YC($b)
}
# odd stripes (drains of an iseq strip)
proc odd {xs} { set r {} ; foreach {a b} $xs { if {$b ne ""} { lappend r $b } } ; return $r }

# ------------------------------------------------------------------------------------------------
# rppd from the kit's generator (guard 0, bar 0), upright; heads on Metal2
# ------------------------------------------------------------------------------------------------
set NR 0
proc rppd {x0 y0 w l} {
    global NR
    box values [format %.3f $x0] [format %.3f $y0] [format %.3f $x0] [format %.3f $y0]
    magic::gencell sg13g2::rppd [format R%d [incr NR]] w $w l $l guard 0 bar 0
    # head centres: bottom, top
    return [list [expr {$y0 + 0.19}] [expr {$y0 + $l + 0.67}]]
}

# ------------------------------------------------------------------------------------------------
# rows, bottom to top (y of rails and gap centres)
# ------------------------------------------------------------------------------------------------
# driver rows: gate bar by the shared rail, fingers to an outer rail
set DWF 3.93                                   ;# widest driver finger (43.2 um / 11)
set Y_OVSS 0.0
set Y_NBAR [expr {$Y_OVSS + 1.0 + $DWF + 0.40}]
set Y_S1   [expr {$Y_NBAR + 1.25}]             ;# bar 0.5 um off the rail: less gate-rail cap
set H(NP,n) 6.0 ; set H(NP,p) 6.0              ;# N row = P path's P row: equal G routes
set SN(NP) -1 ; set YC(NP) [expr {$Y_S1 + $H(NP,n) + $GAP}]
set Y_V1   [expr {$YC(NP) + $GAP + $H(NP,p)}]
set H(CH,p) 5.25 ; set H(CH,n) 5.0
set SN(CH) 1 ; set YC(CH) [expr {$Y_V1 + $H(CH,p) + $GAP}]
set Y_S2   [expr {$YC(CH) + $GAP + $H(CH,n)}]
set H(PP,n) 5.0 ; set H(PP,p) 6.0
set SN(PP) -1 ; set YC(PP) [expr {$Y_S2 + $H(PP,n) + $GAP}]
set Y_V2   [expr {$YC(PP) + $GAP + $H(PP,p)}]
set Y_PBAR [expr {$Y_V2 + 1.25}]
set Y_OV2  [expr {$Y_PBAR + 0.40 + $DWF + 1.0}]

# ------------------------------------------------------------------------------------------------
# slot k: window gate, pre-driver, gate ramp, tie; both path bands alike
# ------------------------------------------------------------------------------------------------
set XS 40.0        ;# slot 1's left edge
set SP 17.0        ;# slot pitch, = the chain's period under it
proc slotx {k} { global XS SP ; expr {$XS + ($k-1)*$SP} }

# window gate: stack F-A-i1-B-i2 on one diffusion, footer beside; PMOS over their NMOS gates.
# Returns the A, B, EN contacts, the F stripes, the right end.
proc window {b X ngn wn wpa wpb wff A B EN F i1 i2} {
    set wfn [expr {double($wn)/$ngn}]
    if {$ngn == 2} {
        set xs [strip $b n $X $wfn [list $i1 $A $F $A $i1 $B $i2 $B $i1] [list $F 0.6 $i1 1.3 $i2 2.0]]
        strip $b p $X $wpa [list VDDV $A $F] [list $F 0.6]
        set pb [strip $b p [expr {$X+1.02}] [expr {$wpb/2.0}] [list $F $B VDDV $B $F] [list $F 0.6]]
        set xl [lindex $xs 1]
        link $b $xl
        bar $b $X [expr {$X+0.98}] [expr {$X+0.15}]
        bar $b [expr {$X+1.36}] [expr {$X+2.0}] [set xB [expr {$X+1.68}]]
        strap $b n 1.0 [list [lindex $xs 0] [lindex $xs 2] [lindex $xs 4]]
        set i2s [list [lindex $xs 3]]
        set fs [list $xl [lindex $pb 0] [lindex $pb 2]]
        set xe [send $X 4]
    } else {
        set xs [strip $b n $X $wfn [list $F $A $i1 $A $F $A $i1 $B $i2 $B $i1 $B $i2] \
            [list $F 0.6 $i1 1.3 $i2 2.0]]
        strip $b p [expr {$X+0.51}] $wpa [list VDDV $A $F] [list $F 0.6]
        set pb [strip $b p [expr {$X+2.04}] [expr {$wpb/2.0}] [list $F $B VDDV $B $F] [list $F 0.6]]
        set xl [lindex $xs 2]
        link $b $xl
        strap $b n 0.3 [list [lindex $xs 0] $xl]
        bar $b $X [expr {$X+1.49}] [expr {$X+0.15}]
        bar $b [expr {$X+1.67}] [expr {$X+3.02}] [set xB [expr {$X+2.45}]]
        strap $b n 1.0 [list [lindex $xs 1] [lindex $xs 3] [lindex $xs 5]]
        set i2s [list [lindex $xs 4] [lindex $xs 6]]
        set fs [list $xl [lindex $pb 0] [lindex $pb 2]]
        set xe [send $X 6]
    }
    # footer (3 fingers) and, over it, the hold-off (F) and the stack clamp (i2)
    set xf [expr {$xe + 0.30}]
    set fo [strip $b n $xf [expr {double($wff)/3}] [list $i2 $EN VSS $EN $i2 $EN VSS] [list $i2 2.0]]
    set ps [strip $b p $xf 0.5 [list $F $EN VDDV $EN $i2]]
    link $b [lindex $ps 2]
    bar $b $xf [expr {$xf+1.49}] [expr {$xf+0.15}]
    strap $b n 1.7 [concat $i2s [lindex $fo 0] [lindex $fo 2]]
    lappend fs [lindex $ps 0]
    return [list [expr {$X+0.15}] $xB [expr {$xf+0.15}] $fs [send $xf 3]]
}

# slot parameters (cells/shaper.spice)
#        window: wn ngn wpa wpb | P pre-driver: wni ngni wpi ngpi wn ngn wp ngp rw rl
#        N pre-driver: wn ngn wp ngp rw rl
set SLOT(1) {7   2 2   8    1.8 1 3.6 1  2.35 1 5  2 1   2.0   1.8 1 3.1 1 1   3.0}
set SLOT(2) {8.05 2 2   8    2.8 1 7.2 2  5.45 2 7  2 1   1.5   4.6 2 7.15 2 1   2.0}
set SLOT(3) {11.25 3 2.5 10  7   2 14  4  11.7 3 16 4 1.5 1.0   6.8 2 7.8 2 2.5 1.7}
set SLOT(4) {8.05 2 2   8    2.55 1 7.5 2 4.15 1 7  2 1   1.5   4.6 2 6.5 2 1   1.8}
# window footers (3 fingers)
set FOOT(1) 10 ; set FOOT(2) 11.55 ; set FOOT(3) 11.55 ; set FOOT(4) 11.55
#        wp    ngp wn    ngn
set DRV(1) {10.2  3  4.32  2}
set DRV(2) {27    7  12.48 4}
set DRV(3) {43.2 11  19.2  5}
set DRV(4) {27    7  12.48 4}
# window inputs: P window A B EN, N window A B EN
set WIN(1) {tn0 tn1 pp  tn0 tn1 pn}
set WIN(2) {tp1 tp2 pn  tz1 tz2 pp}
set WIN(3) {tn2 tn3 pp  tn2 tn3 pn}
set WIN(4) {tp3 tp4 pn  tz3 tz4 pp}

# pads for the long nets: PAD(net) {band x} (A, B, EN bar contacts)
set PADS {}
proc pad {b net x} { lappend ::PADS [list $b $net $x] }

# substrate tie column beside a ramp, to its rail
proc tiecol {b x} {
    global H
    RR $b n psd $x 0.2 [expr {$x+0.36}] $H($b,n)
    RR $b n psc [expr {$x+0.10}] 0.3 [expr {$x+0.26}] [expr {$H($b,n)-0.45}]
    RR $b n m1 [expr {$x+0.10}] 0.25 [expr {$x+0.26}] $H($b,n)
}
# ramp: top at 0.2 um into the N row; returns {x0 xc ybottomhead ytophead}
proc ramp {b x0 w l} {
    set yt [Y $b n 0.2]
    set y0 [expr {$yt - $l - 0.86}]
    lassign [rppd $x0 $y0 $w $l] yb ya
    tiecol $b [expr {$x0 + $w + 0.6}]
    return [list [expr {$x0 + $w/2.0}] $yb $ya]
}

proc slot {k} {
    global SLOT DRV WIN XOUT XR YC
    set X [slotx $k]
    lassign $SLOT($k) wn ngn wpa wpb wni ngni wpi ngpi wnp ngnp wpp ngpp rwp rlp wnn ngnn wpn ngpn rwn rln
    lassign $WIN($k) pa pb pe na nb ne
    # --- P path (band PP): window, F inverter, [WIN buffer], output pair, ramp ---
    lassign [window PP $X $ngn $wn $wpa $wpb $::FOOT($k) $pa $pb $pe fp$k wp${k}_i1 wp${k}_i2] xa xb xe fs xw
    pad PP $pa $xa ; pad PP $pb $xb ; pad PP $pe $xe
    set xi [expr {$xw + 0.4}]
    set ip [strip PP p $xi [expr {double($wpi)/$ngpi}] [iseq VDDV fp$k pp${k}_e $ngpi] [list pp${k}_e 0.6]]
    set in [strip PP n $xi [expr {double($wni)/$ngni}] [iseq VSS fp$k pp${k}_e $ngni] [list pp${k}_e 0.6]]
    link PP [lindex $ip 1]
    set nf [expr {max($ngpi,$ngni)}]
    bar PP $xi [expr {$xi + 0.47 + ($nf-1)*0.51}] [expr {$xi+0.15}]
    drop PP p 0.3 [expr {$xi+0.15}]
    set xo [expr {[send $xi $nf] + 0.4}]
    if {$k == 3} {
        # WIN buffer on hp3, beside the output pair
        set xwb $xo
        set wp [strip PP p $xwb 3 [list VDDV hp3 WIN]]
        strip PP n $xwb 1.5 [list VSS hp3 WIN]
        link PP [lindex $wp 1]
        bar PP $xwb [expr {$xwb+0.47}] [expr {$xwb+0.15}]
        drop PP n 0.3 [expr {$xwb+0.15}]
        set ::WINX [lindex $wp 1]
        set xo [expr {[send $xwb 1] + 0.4}]
    }
    set XOUT($k) $xo
    # F strap to the inverter's bar, e strap to the output pair's bar
    strap PP p 0.3 $fs "" [expr {$xi+0.15}]
    set op [strip PP p $xo [expr {double($wpp)/$ngpp}] [iseq VDDV pp${k}_e gp$k $ngpp]]
    set on [strip PP n $xo [expr {double($wnp)/$ngnp}] [iseq VSS pp${k}_e hp$k $ngnp]]
    strap PP p 0.3 [odd $ip] "" [expr {$xo+0.15}]
    drop PP p 0.3 [expr {$xo+0.15}]
    set nf [expr {max($ngpp,$ngnp)}]
    bar PP $xo [expr {$xo + 0.47 + ($nf-1)*0.51}] [expr {$xo+0.15}]
    set oendp [expr {[send $xo $nf]}]
    # --- N path (band NP): window, output pair at the same x ---
    lassign [window NP $X $ngn $wn $wpa $wpb $::FOOT($k) $na $nb $ne fn$k wn${k}_i1 wn${k}_i2] xa xb xe fs
    pad NP $na $xa ; pad NP $nb $xb ; pad NP $ne $xe
    set mp [strip NP p $xo [expr {double($wpn)/$ngpn}] [iseq VDDV fn$k hn$k $ngpn]]
    set mn [strip NP n $xo [expr {double($wnn)/$ngnn}] [iseq VSS fn$k gn$k $ngnn]]
    strap NP p 0.3 $fs "" [expr {$xo+0.15}]
    drop NP p 0.3 [expr {$xo+0.15}]
    set nf [expr {max($ngpn,$ngnn)}]
    bar NP $xo [expr {$xo + 0.47 + ($nf-1)*0.51}] [expr {$xo+0.15}]
    set oendn [send $xo $nf]
    # --- ramps: same x, orientation and neighbours in every slot and band ---
    # upright in every slot: one orientation, one sheet-resistance direction
    # 0.2 um into the N row, 0.6 um right of the output pair: same gap, same head routes
    # substrate tie 0.6 um to its right: same neighbour, same substrate under it
    set xr [expr {max($oendp,$oendn) + 0.6}]
    set XR($k) $xr
    # P path: top head gp (from the PMOS drains), bottom head hp (from the NMOS drains)
    lassign [ramp PP $xr $rwp $rlp] xc yb ya
    set xg [lindex $op 1]
    strap PP p 0.3 [odd $op] "" $xc
    wv m2 $xc [Y PP p 0.3] $ya
    set xv [expr {$xr - 0.3}]
    set hx [odd $on]
    if {$k == 3} { strap PP n 0.3 $hx [expr {$xwb+0.15}] $xv } else { strap PP n 0.3 $hx "" $xv }
    wv m2 $xv [Y PP n 0.3] $yb
    wh m2 $yb $xv $xc 0.3
    # gp up to the PMOS driver's bar
    wv m2 $xg [Y PP p 0.3] $::Y_PBAR
    v1 $xg $::Y_PBAR
    # N path: top head hn (from the PMOS drains), bottom head gn (from the NMOS drains)
    lassign [ramp NP $xr $rwn $rln] xc yb ya
    set xg [lindex $mn 1]
    strap NP p 0.3 [odd $mp] "" $xc
    wv m2 $xc [Y NP p 0.3] $ya
    strap NP n 0.3 [odd $mn]
    wv m2 $xg [Y NP n 0.3] $::Y_NBAR
    wh m2 $yb $xg $xc 0.3
    v1 $xg $::Y_NBAR
    # drivers
    lassign $DRV($k) wpd ngpd wnd ngnd
    driver p $xo [expr {double($wpd)/$ngpd}] $ngpd gp$k $xg
    driver n $xo [expr {double($wnd)/$ngnd}] $ngnd gn$k $xg
}

# ------------------------------------------------------------------------------------------------
# drivers: fingers hang from a gate bar beside the shared rail; X rises from every drain
# ------------------------------------------------------------------------------------------------
# slot k's P and N drivers: mirror images about the chain, at the output pair's x, so that
# both see the same route from their pre-driver and to X
# X: a via stack on every drain, 1.6 um in, to the Metal5 bar over the row
set XV {}          ;# {row x} of every drain via stack
proc driver {row x0 wf nf g xg} {
    global Y_PBAR Y_NBAR Y_OV2 Y_OVSS
    if {$row eq "p"} {
        lassign [list 1 $Y_PBAR $Y_OV2 pdiff pmos pdc VDDV] dir yb yo dt gt ct rl
    } else {
        lassign [list -1 $Y_NBAR $Y_OVSS ndiff nmos ndc VSS] dir yb yo dt gt ct rl
    }
    set wf [g5 $wf]
    set y0 [expr {$yb + $dir*0.40}] ; set y1 [expr {$y0 + $dir*$wf}]
    R $dt $x0 $y0 [send $x0 $nf] $y1
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + 0.07 + $i*0.51}]
        R $ct $x [expr {$y0+$dir*0.07}] [expr {$x+0.16}] [expr {$y1-$dir*0.07}]
        R m1 $x [expr {$y0+$dir*0.02}] [expr {$x+0.16}] [expr {$y1-$dir*0.02}]
        if {$i % 2 == 0 || $g eq $rl} {
            R m1 $x [expr {$y1-$dir*0.1}] [expr {$x+0.16}] $yo
        } else {
            lappend ::XV [list $row [expr {$x+0.08}] [expr {$y0 + $dir*1.6}]]
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        set x [expr {$x0 + 0.34 + $j*0.51}]
        R $gt $x $y0 [expr {$x+0.13}] $y1
        R poly $x $y1 [expr {$x+0.13}] [expr {$y1+$dir*0.18}]
        R poly $x $yb [expr {$x+0.13}] $y0
        R pc [expr {$x-0.015}] [expr {$yb-0.08}] [expr {$x+0.145}] [expr {$yb+0.08}]
    }
    set xa [expr {$x0 + 0.255}] ; set xb [expr {$x0 + 0.555 + ($nf-1)*0.51}]
    R poly $xa [expr {$yb-0.15}] $xb [expr {$yb+0.15}]
    if {$g eq $rl} {
        R m1 $xa [expr {$yb-0.15}] $xb [expr {$yb+0.15}]
        R m1 $xa $yb $xb [expr {$yb - $dir*1.25}]
    } else {
        R m1 [expr {min($xa,$xg-0.13)}] [expr {$yb-0.15}] [expr {max($xb,$xg+0.13)}] [expr {$yb+0.15}]
    }
    return [send $x0 $nf]
}

# ------------------------------------------------------------------------------------------------
# chain band: delay stages and taps (N row above the gap)
# ------------------------------------------------------------------------------------------------
# stage: rppd (upright, left of its inverter) into the inverter's bar on Metal1; far head fed
# on Metal2 2.67 um into the N row. Returns the output stripe, the far head, the right end.
set CRL 1.8
proc stage {x0 r q} {
    global YC
    set y0 [Y CH n 0.2]
    lassign [rppd $x0 $y0 0.5 $::CRL] yg yf
    set xc [expr {$x0 + 0.25}]
    # the generator's 0.36 um heads are under Metal2's minimum area: widen them to the body
    R m2 $x0 [expr {$yg-0.185}] [expr {$x0+0.5}] [expr {$yg+0.185}]
    R m2 $x0 [expr {$yf-0.185}] [expr {$x0+0.5}] [expr {$yf+0.185}]
    set xi [expr {$x0 + 1.1}]
    set ps [strip CH p $xi 4.25 [iseq VDDV $r $q 2] [list $q 0.6]]
    strip CH n $xi 4.0 [list VSS $r $q] [list $q 2.95]
    link CH [lindex $ps 1]
    bar CH $xi [expr {$xi+0.98}] [expr {$xi+0.15}]
    wv m1 $xc $YC(CH) $yg 0.16
    gm1 CH [expr {$xc-0.08}] [expr {$xi+0.15}]
    return [list [lindex $ps 1] $yf [expr {$xi + 1.32}]]
}
# far head of a stage's rppd at x0, fed from the stripe at xq
proc feed {xq x0} {
    set y [Y CH n 2.67]
    v1 $xq $y
    wh m2 $y $xq [expr {$x0 + 0.25}] 0.3
}
# tap k on node c: inverters c -> tp -> tn -> tz, each output along the gap to the next bar and
# up a via stack to Metal4
set TAPV {}        ;# {net x} of the tap outputs' stacks
proc tap {x0 k xq} {
    global YC
    set ps [strip CH p $x0 [expr {11.0/3}] [iseq VDDV c$k tp$k 3] [list tp$k 0.6]]
    strip CH n $x0 3.0 [iseq VSS c$k tp$k 2] [list tp$k 0.6]
    link CH [lindex $ps 1]
    bar CH $x0 [expr {$x0+1.49}] [expr {$x0+0.15}]
    strap CH p 0.3 [odd $ps]
    gm1 CH $xq [expr {$x0+0.15}]
    set xu [expr {[send $x0 3] + 0.7}]
    set pu [strip CH p $xu 4.0 [iseq VDDV tp$k tn$k 5] [list tn$k 0.6]]
    set nu [strip CH n $xu [expr {11.0/3}] [iseq VSS tp$k tn$k 3] [list tn$k 0.6]]
    link CH [lindex $pu 1]
    bar CH $xu [expr {$xu+2.51}] [expr {$xu+0.15}]
    strap CH p 0.3 [odd $pu]
    strap CH n 0.3 [odd $nu]
    gm1 CH [lindex $ps 1] [expr {$xu+0.15}]
    set x [expr {([send $x0 3] + $xu)/2.0}]
    stack $x $YC(CH) 1 4 tp$k ; lappend ::TAPV [list tp$k $x]
    set xv [expr {[send $xu 5] + 0.7}]
    set pv [strip CH p $xv 3.5 [iseq VDDV tn$k tz$k 2] [list tz$k 0.6]]
    strip CH n $xv 4.0 [list VSS tn$k tz$k] [list tz$k 0.6]
    link CH [lindex $pv 1]
    bar CH $xv [expr {$xv+0.98}] [expr {$xv+0.15}]
    gm1 CH [lindex $pu 1] [expr {$xv+0.15}]
    set x [expr {([send $xu 5] + $xv)/2.0}]
    stack $x $YC(CH) 1 4 tn$k ; lappend ::TAPV [list tn$k $x]
    set x [expr {$xv + 1.6}]
    gm1 CH [lindex $pv 1] $x
    stack $x $YC(CH) 1 4 tz$k ; lappend ::TAPV [list tz$k $x]
    return [expr {[send $xv 2] + 0.6}]
}
# dummy load: PMOS 4/1 and NMOS 7/2 with gate on net, both ends on the rails (bar at x0+0.15)
proc dload {b x0 net} {
    strip $b p $x0 4.0 [list VDDV $net VDDV]
    strip $b n $x0 3.5 [list VSS $net VSS $net VSS]
    bar $b $x0 [expr {$x0+0.98}] [expr {$x0+0.15}]
    pad $b $net [expr {$x0+0.15}]
}

# --- placement: slots, chain, taps ---
for {set k 1} {$k <= 4} {incr k} { slot $k }
set TOFF 5.0       ;# tap k's first inverter from slot k's left edge
set x [expr {[slotx 0] + $TOFF - $SP + 10.42 - 1.32 - 1.1 - 4*3.02}]
set CH0 $x
set q q0
foreach {i r o} {1 s1_r q1 2 s2_r q2 3 s3_r q3 4 s4_r q4 5 s5_r c0} {
    lassign [stage $x xs${i}_r $o] xq yf xe
    if {$i == 1} { set Q0HEAD [list [expr {$x+0.25}] $yf] } else { feed $xprev $x }
    set xprev $xq
    set x [expr {$xe + 0.6}]
}
for {set k 0} {$k <= 4} {incr k} {
    set x [tap [expr {[slotx $k] + $TOFF}] $k $xprev]
    set s [expr {6+$k}]
    set out [expr {$k < 4 ? "c[expr {$k+1}]" : "cd"}]
    feed $xprev [expr {$x + 0.0}]
    lassign [stage $x xs${s}_r $out] xq yf xe
    set xprev $xq
}
set CDX $xprev

# --- dummy loads on the end taps, where slot 0's and slot 5's windows would be ---
dload PP [expr {[slotx 1] - 2.2}] tp0
dload NP [expr {[slotx 1] - 2.2}] tz0
dload PP [expr {[slotx 5] + 0.2}] tn4
dload NP [expr {[slotx 5] + 0.2}] tn4
set XEND [expr {[slotx 5] + 2.0}]

# --- driver arrays: a dummy at each end, so that the end drivers see the same neighbours ---
foreach row {p n} {
    set yb [expr {$row eq "p" ? $Y_PBAR : $Y_NBAR}]
    driver $row [expr {$XOUT(1) - 1.41}] $DWF 1 [railnet $row] 0
    set xl [expr {$XOUT(4) + 0.30 + 7*0.51 + 0.6}]
    driver $row $xl $DWF 1 [railnet $row] 0
}

# ------------------------------------------------------------------------------------------------
# left block: kit cells on the P path's VSS rail; pre-bias; X divider in the NMOS driver row
# ------------------------------------------------------------------------------------------------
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
set SPIN {}        ;# {net x y} of the kit cells' pins
foreach {inst cell w pins} $STD {
    box values $x $Y_S2 $x $Y_S2
    getcell $cell
    identify $inst
    foreach {pin net px py} $pins { lappend SPIN [list $net [expr {$x+$px}] [expr {$Y_S2+$py}]] }
    set x [expr {$x + $w}]
}
set XSTD $x

# pre-bias in the N path band: MNXS, RXSB (2 x 2.5 um), RXST (2 x 2.5 um), MPXS over RXST
set xa 18.0
set mn [strip NP n $xa 4.0 [list VSS pbon xsb]]
bar NP $xa [expr {$xa+0.47}] [expr {$xa+0.15}]
pad NP pbon [expr {$xa+0.15}]
proc rseg {x0 b} {
    # upright 1 x 2.5 um segment 0.2 um into band b's N row; returns {xc ybottom ytop}
    set yt [Y $b n 0.2]
    lassign [rppd $x0 [expr {$yt - 3.36}] 1 2.5] yb ya
    return [list [expr {$x0+0.5}] $yb $ya]
}
set s1 [rseg [expr {$xa + 1.4}] NP]
set s2 [rseg [expr {$xa + 3.4}] NP]
set s3 [rseg [expr {$xa + 5.4}] NP]
set s4 [rseg [expr {$xa + 7.4}] NP]
# xsb: MNXS drain to s1's top; s1-s2 at the bottom; s2-s3 at the top (X); s3-s4 at the bottom
wh m2 [lindex $s1 2] [lindex $mn 1] [lindex $s1 0] 0.3
v1 [lindex $mn 1] [lindex $s1 2]
wh m2 [lindex $s1 1] [lindex $s1 0] [lindex $s2 0] 0.3
wh m2 [lindex $s2 2] [lindex $s2 0] [lindex $s3 0] 0.3
wh m2 [lindex $s3 1] [lindex $s3 0] [lindex $s4 0] 0.3
set XPB [list [expr {([lindex $s2 0]+[lindex $s3 0])/2.0}] [lindex $s2 2]]
# MPXS over s4, its drain (xst) straight down to s4's top
set xp [expr {[lindex $s4 0] - 0.66}]
set mp [strip NP p $xp 4.0 [iseq VDDV pbonb xst 2]]
bar NP $xp [expr {$xp+0.98}] [expr {$xp+0.15}]
pad NP pbonb [expr {$xp+0.15}]
wv m2 [lindex $mp 1] [Y NP p 0.3] [lindex $s4 2]
v1 [lindex $mp 1] [Y NP p 0.3]

# X divider: 14 segments of 19/7 um in the NMOS driver row, one serpentine (RXT 1-7, RXB 8-14)
set RXL [expr {19.0/7}]
set yb0 [expr {$Y_OVSS + 1.2}]
set prev "" ; set xs0 2.0
for {set i 1} {$i <= 14} {incr i} {
    set x0 [expr {$xs0 + ($i-1)*2.0}]
    lassign [rppd $x0 $yb0 1 $RXL] yb yt
    set xc [expr {$x0 + 0.5}]
    if {$i == 1} { set RXT0 [list $xc $yb] }
    if {$prev ne ""} {
        set y [expr {$i % 2 ? $yb : $yt}]
        wh m2 $y $prev $xc 0.3
        if {$i == 8} { set XDIV [list [expr {($prev+$xc)/2.0}] $y] }
    }
    set prev $xc
}
# RXB's free end (bottom of segment 14) to the VSS rail
wv m2 $prev $yb $Y_OVSS
v1 $prev $Y_OVSS

# ------------------------------------------------------------------------------------------------
# long nets: Metal3 along a band, Metal4 across; tap nets on tracks in the chain band
# ------------------------------------------------------------------------------------------------
# tn, tp over the chain's N row; tz, cd over its P row (slots 2, 4 take tp above, tz below)
# pp, pn over the P path's P row and the N path's N row
# side-by-side tracks 2 um apart or more: a 0.2 um line's cap is mostly to its neighbours
set TRK(tn) [Y CH n 1.0] ; set TRK(tp) [Y CH n 3.4]
set TRK(tz) [Y CH p 1.0] ; set TRK(cd) [Y CH p 3.6]
set ENTRK(PP,pp) [Y PP p 1.2] ; set ENTRK(PP,pn) [Y PP p 3.6]
set ENTRK(NP,pp) [Y NP n 1.2] ; set ENTRK(NP,pn) [Y NP n 3.6]
# a Metal4 column from (x, y1) to (x, y2) with a via3 onto the Metal3 track at y2
proc col4 {net x y1 y2} { wv m4 $x $y1 $y2 ; vn 3 $x $y2 ; m4reg $net $x $y1 $y2 }
foreach k {0 1 2 3 4} {
    foreach t {tn tp tz} {
        set net $t$k
        set xs {}
        foreach e $TAPV { if {[lindex $e 0] eq $net} { set xt [lindex $e 1] } }
        col4 $net $xt $YC(CH) $TRK($t)
        lappend xs $xt
        foreach p $PADS {
            lassign $p b n x
            if {$n ne $net} continue
            stack $x $YC($b) 1 4
            col4 $net $x $YC($b) $TRK($t)
            lappend xs $x
        }
        set xs [lsort -real $xs]
        wh m3 $TRK($t) [lindex $xs 0] [lindex $xs end]
    }
}
# enables: each window's EN bar to its band's track; the kit inverters' outputs to both bands
set XEN(pp) 31.6 ; set XEN(pn) 32.6   ;# clear of tap 0's stacks
foreach p $PADS {
    lassign $p b n x
    if {$n ni {pp pn}} continue
    stack $x $YC($b) 1 4
    col4 $n $x $YC($b) $ENTRK($b,$n)
    lappend ENX($b,$n) $x
}
foreach n {pp pn} {
    foreach b {PP NP} {
        set xs [lsort -real $ENX($b,$n)]
        wh m3 $ENTRK($b,$n) $XEN($n) [lindex $xs end]
    }
    wv m4 $XEN($n) $ENTRK(NP,$n) $ENTRK(PP,$n)
    m4reg $n $XEN($n) $ENTRK(NP,$n) $ENTRK(PP,$n)
    vn 3 $XEN($n) $ENTRK(NP,$n) ; vn 3 $XEN($n) $ENTRK(PP,$n)
}
# cd: the last stage's output back to xgate
set x [expr {$CDX + 0.8}]
gm1 CH $CDX $x
stack $x $YC(CH) 1 4
col4 cd $x $YC(CH) $TRK(cd)
set XCD 4.2
wh m3 $TRK(cd) $XCD $x

# kit cells' nets: pin up on Metal2 to a Metal3 track over the cells; Metal4 columns out of the
# block (q0, cd, pbon, pbonb, pp, pn); port nets to the block's left edge
set XPORT -4.0
set STRK0 [expr {$Y_S2 + 4.6}]
set STP 0.6        ;# track pitch over the kit cells
set SNET [list PCLK port DATA port PRE port RSTN port pregb {} pol {} polb {} \
    q0 [list col [lindex $Q0HEAD 0]] cd [list col $XCD] pbon [list col [expr {$xa+0.15}]] \
    pbonb [list col [expr {$xp+0.15}]] pp en pn en]
# free intervals per track
proc tfits {t a c} {
    global OCC
    if {![info exists OCC($t)]} { return 1 }
    foreach iv $OCC($t) { lassign $iv p q ; if {$a < $q + 0.6 && $p < $c + 0.6} { return 0 } }
    return 1
}
set ty(pp) $ENTRK(PP,pp) ; set ty(pn) $ENTRK(PP,pn)
foreach n {pp pn} {
    set t [expr {int(floor(($ty($n) - $STRK0)/$STP))}]
    lappend OCC($t) [list 20.0 200.0] ; lappend OCC([expr {$t+1}]) [list 20.0 200.0]
}
foreach {net how} $SNET {
    set xs {}
    foreach p $SPIN { if {[lindex $p 0] eq $net} { lappend xs [lindex $p 1] } }
    lassign $how kind arg
    if {$kind eq "port"} { lappend xs $XPORT }
    if {$kind eq "col"} { lappend xs $arg }
    if {$kind eq "en"} { lappend xs $XEN($net) }
    set xs [lsort -real $xs]
    set a [lindex $xs 0] ; set c [lindex $xs end]
    if {$kind eq "en"} {
        set y $ty($net)
    } else {
        for {set t 0} {![tfits $t $a $c]} {incr t} {}
        lappend OCC($t) [list $a $c]
        set y [expr {$STRK0 + $STP*$t}]
        if {$y > $Y_V2 - 1.0} { error "kit cell tracks: no room for $net" }
    }
    # minimum-width landings here: the pins' columns sit as close as 0.48 um
    R m3 [expr {$a-0.15}] [expr {$y-0.1}] [expr {$c+0.15}] [expr {$y+0.1}]
    foreach p $SPIN {
        lassign $p n x yp
        if {$n ne $net} continue
        R m2 [expr {$x-0.1}] [expr {$yp-0.15}] [expr {$x+0.1}] [expr {$y+0.15}]
        R via1 [expr {$x-0.1}] [expr {$yp-0.1}] [expr {$x+0.1}] [expr {$yp+0.1}]
        R via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
    if {$kind eq "port"} { set PORTY($net) $y }
    if {$kind eq "col"} { set COLY($net) [list $arg $y] }
}
# q0 to the chain's first rppd; cd to its track; pbon, pbonb to the pre-bias bars
lassign $COLY(q0) x y
lassign $Q0HEAD xh yh
vn 3 $x $y ; wv m4 $x $y $yh ; stack $x $yh 2 4 ; m4reg q0 $x $y $yh
lassign $COLY(cd) x y
vn 3 $x $y ; col4 cd $x $y $TRK(cd)
foreach n {pbon pbonb} {
    lassign $COLY($n) x y
    foreach p $PADS { if {[lindex $p 1] eq $n} { set xp [lindex $p 2] } }
    vn 3 $x $y
    wv m4 $x $y $YC(NP)
    m4reg $n $x $y $YC(NP)
    if {abs($xp - $x) > 0.01} { error "$n column $x is not over its bar $xp" }
    stack $x $YC(NP) 1 4
}

# ------------------------------------------------------------------------------------------------
# rails, ties, wells, supply straps
# ------------------------------------------------------------------------------------------------
# rails: Metal1 1.2 um over a continuous tie (LU.b: no NMOS 6 um from one); kit cells own theirs
# straps at both ends join a net's rails
set XL -3.2
set XRT [expr {$XEND + 3.5}]
proc tie {net y x1 x2} {
    R m1 $x1 [expr {$y-0.6}] $x2 [expr {$y+0.6}]
    if {$net eq "VSS"} { set d psd ; set c psc } else { set d nsd ; set c nsc }
    R $d [expr {$x1+0.6}] [expr {$y-0.3}] [expr {$x2-0.6}] [expr {$y+0.3}]
    R $c [expr {$x1+0.7}] [expr {$y-0.08}] [expr {$x2-0.7}] [expr {$y+0.08}]
}
tie VSS $Y_OVSS $XL $XRT
tie VSS $Y_S1 $XL $XRT
tie VDDV $Y_V1 $XL $XRT
tie VSS $Y_S2 $XL -0.3
R m1 -0.3 [expr {$Y_S2-0.22}] 0.1 [expr {$Y_S2+0.22}]
tie VSS $Y_S2 $XSTD $XRT
R m1 [expr {$XSTD-0.6}] [expr {$Y_S2-0.6}] $XSTD [expr {$Y_S2+0.22}]
tie VDDV $Y_V2 $XL $XRT
tie VDDV $Y_OV2 $XL $XRT
# kit cells' VDD rail to the VDDV strap
R m1 [expr {$XL+0.0}] [expr {$Y_S2+3.56}] 0.1 [expr {$Y_S2+4.0}]
R nwell [expr {$XL-0.4}] $YC(NP) [expr {$XRT+0.4}] $YC(CH)
R nwell [expr {$XL-0.4}] $YC(PP) [expr {$XRT+0.4}] [expr {$Y_OV2+0.9}]
proc rstrap {x ys {ylo ""}} {
    set ys [lsort -real $ys]
    set y0 [expr {[lindex $ys 0]-0.5}]
    if {$ylo ne ""} { set y0 [expr {min($y0,$ylo)}] }
    R m2 $x $y0 [expr {$x+1.0}] [expr {[lindex $ys end]+0.5}]
    foreach y $ys { R via1 [expr {$x+0.1}] [expr {$y-0.15}] [expr {$x+0.9}] [expr {$y+0.15}] }
}
rstrap [expr {$XL+0.1}] [list $Y_OVSS $Y_S1 $Y_S2]
rstrap [expr {$XL+1.5}] [list [expr {$Y_S2+3.78}] $Y_V1 $Y_V2 $Y_OV2] [expr {[lindex $RXT0 1]-0.3}]
rstrap [expr {$XRT-2.6}] [list $Y_OVSS $Y_S1 $Y_S2]
rstrap [expr {$XRT-1.2}] [list $Y_V1 $Y_V2 $Y_OV2]
# RXT's VDDV end: Metal2 to the VDDV strap
lassign $RXT0 x y
wh m2 $y [expr {$XL+2.0}] $x 0.3

# ------------------------------------------------------------------------------------------------
# Cc right of the core; X on Metal5: a bar over each driver row, joined to Cc's bottom plate
# ------------------------------------------------------------------------------------------------
# nothing but substrate under Cc: no net couples to X through the plate
# bars and joins mirrored about the chain: equal Metal5 from each slot's P and N driver
# no Via4 under the MIM
set PX [expr {$XRT + 1.0}]
set PY [expr {$YC(CH) - 17.6}]
box values $PX $PY $PX $PY
magic::gencell sg13g2::cap_cmim CC w 34 l 34 wmax 40 lmax 40
foreach e $XV {
    lassign $e row x y
    stack $x $y 1 5 x
}
set yb [expr {$Y_NBAR - 2.0}] ; set yt [expr {$Y_PBAR + 2.0}]
lassign $XDIV xd yd
R m5 [expr {$xd-0.5}] [expr {$yb-0.6}] [expr {$PX+4.0}] [expr {$yb+0.6}]
R m5 [expr {$XOUT(1)-1.0}] [expr {$yt-0.6}] [expr {$PX+4.0}] [expr {$yt+0.6}]
R m5 $PX [expr {$yb-0.6}] [expr {$PX+4.0}] [expr {$PY+0.3}]
R m5 $PX [expr {$PY+35.2-0.3}] [expr {$PX+4.0}] [expr {$yt+0.6}]
# divider junction and pre-bias junction down to the lower bar
stack $xd $yd 2 5 x
R m5 [expr {$xd-0.5}] $yb [expr {$xd+0.5}] [expr {$yd+0.3}]
lassign $XPB x y
stack $x $y 2 4
wv m4 $x $y $yb
m4reg x $x $y $yb
vn 4 $x $yb

# ------------------------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------------------------
proc port_label {name layer x y} {
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    label $name c $layer
    port make
}
port_label VSS m1 [expr {$XSTD+1.0}] $Y_OVSS
port_label VDDV m1 [expr {$XSTD+1.0}] $Y_V1
foreach net {PCLK DATA PRE RSTN} { port_label $net m3 [expr {$XPORT+0.1}] $PORTY($net) }
port_label WIN m1 $WINX $YC(PP)
# ANT's label needs a TopMetal1 shape of the top cell: a patch on the top plate
set CCX [expr {$PX + 17.6}] ; set CCY [expr {$PY + 17.6}]
R m6 [expr {$CCX-1.0}] [expr {$CCY-1.0}] [expr {$CCX+1.0}] [expr {$CCY+1.0}]
port_label ANT m6 $CCX $CCY

m4check

# ------------------------------------------------------------------------------------------------
# write
# ------------------------------------------------------------------------------------------------
select top cell
puts "shaper: [box values] (um), $NR rppd"
if {[info exists env(SHAPER_DRC)]} {
    drc on ; drc check ; drc catchup
    puts "magic drc: [drc list count total]"
}
file mkdir [file dirname $GDSOUT]
if {[catch {gds write $GDSOUT} e]} { puts "gds write failed: $e" ; exit 1 }
quit -noprompt
