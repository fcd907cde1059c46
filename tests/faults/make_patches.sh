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
    { printf '%b' "$4"; (cd "$tmp" && diff -u "a/$1" "b/$1" || true); } > "tests/faults/$3.patch"
    rm -rf "$tmp"
}

mkfault xschem/shaper.sch '/name=\w+ lab=pclkb/ { /l2_GATE|GATE/ s/lab=pclkb/lab=PCLK/ }' pol_latch_wrong_edge \
'Deliberate test bug: the POL latch closing on the wrong PCLK edge.
(Written by tests/faults/make_patches.sh.) The latch gate takes PCLK instead of its inverse, so the
latch is transparent while PCLK is high and closes on the fall; after reset the first pulse starts
before the latch has taken DATA (design review R2). The function_tt row is expected to fail.

'

mkfault xschem/shunt.sch '/name=l[012]_[AB] lab=RATE[01]/ s/lab=RATE[01]/lab=VSS/' shunt_stuck_50 \
'Deliberate test bug: the shunt decoder stuck at the 50 MHz code.
(Written by tests/faults/make_patches.sh.) Every decoder input is tied to VSS instead of RATE0/RATE1,
so no shunt leg turns on at any setting and the pulse keeps its 50 MHz amplitude at 100, 200 and
400 MHz. The det_step row is expected to fail.

'
