#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------------
# make_patches.sh            planted circuit faults, as patches
# ------------------------------------------------------------------------------------------------
# Run from anywhere after a schematic that a fault touches changes.
set -euo pipefail
cd "$(dirname "$0")/../.."

# mkfault FILE SED-EXPRESSION PATCH-NAME HEADER
mkfault() {
    local tmp
    tmp=$(mktemp -d)
    mkdir -p "$tmp/a/$(dirname "$1")" "$tmp/b/$(dirname "$1")"
    cp "$1" "$tmp/a/$1"
    sed -E "$2" "$1" > "$tmp/b/$1"
    if cmp -s "$tmp/a/$1" "$tmp/b/$1"; then
        echo "make_patches: $3 changes nothing in $1" >&2
        exit 1
    fi
    { printf '%b' "$4"; (cd "$tmp" && diff -u --label "a/$1" --label "b/$1" "a/$1" "b/$1" || true); } > "tests/faults/$3.patch"
    rm -rf "$tmp"
}

# The POL slip is made in the schematic and, as drawn, in the layout, so that LVS still matches and
# the macro's benches, which simulate the drawn shaper, see it.
mkfault xschem/shaper.sch \
's#^N 600 440 680 440 \{lab=PCLK\}$#C {devices/lab_pin.sym} 680 440 0 0 {name=l_flop_clk sig_type=std_logic lab=q0}#' \
pol_flop_wrong_edge.sch \
'Deliberate test bug: the POL flip-flop clocked on the wrong PCLK edge.
(Written by tests/faults/make_patches.sh.) The clock pin of the flip-flop is wired to the fire gate,
PCLK inverted while PRE is low, in the schematic and in the layout that follows it, so it takes DATA
on the PCLK fall, after its pulse has left: each pulse carries the bit before it (design review R2).
The function_tt row is expected to fail.

'
mkfault layout/shaper.tcl 's#CLK PCLK 6\.72 1\.68#CLK q0 6.72 1.68#' pol_flop_wrong_edge.lay ''
cat tests/faults/pol_flop_wrong_edge.sch.patch tests/faults/pol_flop_wrong_edge.lay.patch \
    > tests/faults/pol_flop_wrong_edge.patch
rm tests/faults/pol_flop_wrong_edge.sch.patch tests/faults/pol_flop_wrong_edge.lay.patch

mkfault xschem/shunt.sch '/sig_type=std_logic lab=RATEQ[01]\}/ s/lab=RATEQ[01]/lab=VSS/' shunt_stuck_50 \
'Deliberate test bug: the shunt decoder stuck at the 50 MHz code.
(Written by tests/faults/make_patches.sh.) Every decoder input is tied to VSS instead of RATEQ0/RATEQ1,
so no shunt leg turns on at any setting and the pulse keeps its 50 MHz amplitude at 100, 200 and
400 MHz. The ratio_400 row is expected to fail (about 1, limit 0.336-0.371); det_step fails too, a
run by hand (design notes, benches 18).

'

mkfault layout/shaper.tcl \
's#^(set SLOT\(3\) \{11\.25 3 2\.5 10  7   2 14  4  11\.7 3 16 4 1\.5) 1\.0 #\1 2.0 #' \
ramp_p3_long \
'Deliberate test bug: slot 3'"'"'s P gate ramp drawn at twice its length.
(Written by tests/faults/make_patches.sh.) The layout script draws the rppd from hp3 to gp3 at
2.0 um instead of the schematic'"'"'s 1.0 um, a slip in its slot table. The drawn core'"'"'s LVS is
expected to fail (the ramp'"'"'s L differs); the P3 driver'"'"'s gate also ramps slower, which would move
the shaper_pp row.

'
