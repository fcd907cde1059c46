# ------------------------------------------------------------------------------------------------
# rules.py                   LU.b and wide-metal spacing on a GDS
# ------------------------------------------------------------------------------------------------
# usage: $PYTHON_EXE scripts/rules.py LAYOUT.gds [--top CELL] [--require LAYER,...]
#
# Prints one figure a line, "name = value", and exits 0 when both rules hold, 1 on a violation,
# 2 when it cannot judge: no file, an unreadable one, no single top cell, a needed layer with no
# shape under the top cell (Activ, pSD, Metal1 and each --require layer), no N+ area or no tie.
# Any error inside is exit 2, never 0 or 1.
#
# LU.b, kit deck 7.2: "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie
# is 20.00 um". PWell is all but NWell and PWell:block (the deck's DigiSub gap is not taken).
#   N+ area  Activ not pSD, not nSD:block, in PWell
#   tie      Activ and pSD, in PWell
# lub_max_um is the largest Euclidean distance from any point of an N+ area to the nearest tie,
# found by bisection on the ties grown by a disc (a polygon drawn round the circle), so the
# farthest point may lie inside an area or on an edge. lub_max_um is the bracket's upper end,
# lub_resolution_um its width (under 10 database units).
#
# Wide-metal spacing, kit deck 5.16, 5.17, 5.25 (M1.e/f, Mn.e/f, TM2.bR): the space beside a
# line wider than W over a parallel run above L is at least S. A wide line is what survives
# sizing by -W/2 and back; a violation is a space or notch below S whose wide side runs beside
# the other edge for more than L. TM2.bR leaves out TopMetal2 over IND. A metal layer with no
# shape gets no lines of its rules (its _polygons figure reads 0).

import math
import os
import sys

# kit layer numbers (sg13g2.lyp, the deck's layers_def.drc)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
NEEDED = ["Activ", "pSD", "Metal1"]

LUB_UM = 20.0                                   # LU_b
# rule, layer, wider than um, run above um, space um (sg13g2_tech_default.json)
WIDE = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
] + [r for n in (2, 3, 4, 5) for r in (
    (f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
    (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60),
)] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),    # recommended rule, not over IND
]


class Unjudged(Exception):
    pass


def fig(out, name, value):
    out.write(f"{name} = {value}\n")


def key(rule):
    return rule.lower().replace(".", "_")


# ------------------------------------------------------------------------------------------------
# layout
# ------------------------------------------------------------------------------------------------

def load(db, path, top_name):
    if not os.path.isfile(path):
        raise Unjudged(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise Unjudged(f"unreadable layout {path}: {e}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unjudged(f"no cell {top_name}")
        return layout, top
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = " ".join(c.name for c in tops) or "none"
        raise Unjudged(f"{len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def region(db, layout, top, name):
    li = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if li is None:
        return db.Region()
    r = db.Region(top.begin_shapes_rec(li))
    r.merge()
    return r


# ------------------------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------------------------

# A disc of radius r (dbu) as an n-gon round it: its sides lie beyond the circle, so the ties grown
# by it cover every point within r, and its corners stand out by at most tol (plus rounding).
# Returns the polygon and the radius of its corners.
def disc(db, r, tol):
    n = 8
    while r / math.cos(math.pi / n) - r > tol and n < 8192:
        n *= 2
    rc = r / math.cos(math.pi / n) + 1.0        # one unit covers the rounding
    pts = [db.Point(round(rc * math.cos(2 * math.pi * (i + 0.5) / n)),
                    round(rc * math.sin(2 * math.pi * (i + 0.5) / n))) for i in range(n)]
    return db.Polygon(pts), rc + 0.71


def beyond(db, nplus, ties, r, tol=0.5):
    if r <= 0:
        return nplus - ties
    poly, _ = disc(db, r, tol)
    grown = ties.minkowski_sum(poly)
    grown.merge()
    return nplus - grown


def lub(db, layout, top, regs, out):
    dbu = layout.dbu
    pwell_not = regs["NWell"] + regs["PWell.block"]
    nplus = regs["Activ"] - regs["pSD"] - regs["nSD.block"] - pwell_not
    ties = (regs["Activ"] & regs["pSD"]) - pwell_not
    nplus.merge()
    ties.merge()
    fig(out, "nplus_areas", nplus.count())
    fig(out, "ties", ties.count())
    if nplus.is_empty():
        raise Unjudged("no N+ area in PWell: nothing for LU.b to measure")
    if ties.is_empty():
        raise Unjudged("no substrate tie (Activ and pSD in PWell)")

    # farthest distance d in (lo, hi]: an uncovered point lies beyond r; full cover puts d
    # within the corners' radius. Coarse polygons while the bracket is wide; the bracket ends
    # where the corners' reach stops it shrinking (under 10 units).
    box = nplus.bbox() + ties.bbox()
    lo, hi = 0, int(math.ceil(math.hypot(box.width(), box.height()))) + 2
    far = None
    while hi - lo > 4:
        r = (lo + hi) // 2
        tol = max(0.5, (hi - lo) / 8)
        left = beyond(db, nplus, ties, r, tol)
        if left.is_empty():
            reach = int(math.ceil(disc(db, r, tol)[1]))
            if reach >= hi:
                break
            hi = reach
        else:
            lo, far = r, next(left.each()).bbox().center()
    if far is None:                             # every N+ point within a few units of a tie
        far = next(nplus.each()).bbox().center()
    fig(out, "lub_limit_um", f"{LUB_UM:.3f}")
    fig(out, "lub_max_um", f"{hi * dbu:.3f}")
    fig(out, "lub_resolution_um", f"{(hi - lo) * dbu:.3f}")
    fig(out, "lub_farthest_um", f"{far.x * dbu:.3f},{far.y * dbu:.3f}")

    left = beyond(db, nplus, ties, int(round(LUB_UM / dbu)))
    pieces = sorted(left.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
    fig(out, "lub_violations", len(pieces))
    for i, p in enumerate(pieces, 1):
        b = p.bbox()
        fig(out, f"lub_violation_{i}", f"{b.left * dbu:.3f},{b.bottom * dbu:.3f} "
            f"{b.right * dbu:.3f},{b.top * dbu:.3f} um, N+ beyond {LUB_UM:g} um of a tie")
    return len(pieces)


# ------------------------------------------------------------------------------------------------
# wide-metal spacing
# ------------------------------------------------------------------------------------------------

# length of edge p projected onto edge b, within b
def overlap(p, b):
    ux, uy = b.p2.x - b.p1.x, b.p2.y - b.p1.y
    lb = math.hypot(ux, uy)
    if lb == 0:
        return 0.0
    t1 = ((p.p1.x - b.p1.x) * ux + (p.p1.y - b.p1.y) * uy) / lb
    t2 = ((p.p2.x - b.p1.x) * ux + (p.p2.y - b.p1.y) * uy) / lb
    return max(0.0, min(max(t1, t2), lb) - max(min(t1, t2), 0.0))


# spaces below d (dbu) with a wide side along one edge over a run above run (dbu)
def wide_pairs(db, metal, sides, d, run):
    pairs = metal.space_check(d, False, db.Metrics.Euclidian, None, run + 1, None)
    found = []
    for ep in pairs.each():
        a, b = ep.first, ep.second
        best = 0.0
        for e, o in ((a, b), (b, a)):
            for piece in (db.Edges(e) & sides).each():
                best = max(best, overlap(piece, o))
        if best > run + 0.5:
            found.append((ep, best))
    return found


def wide(db, layout, regs, out):
    dbu = layout.dbu
    total = 0
    for rule, layer, w_um, run_um, s_um in WIDE:
        metal = regs[layer]
        if metal.is_empty():
            continue
        half = int(round(w_um / 2 / dbu))
        run = int(round(run_um / dbu))
        d = int(round(s_um / dbu))
        body = metal - regs["IND"] if rule == "TM2.bR" else metal
        wideparts = body.sized(-half).sized(half)
        sides = wideparts.edges() & metal.edges()
        k = key(rule)
        near = wide_pairs(db, metal, sides, 2 * d, run)
        smallest = min((ep.distance() for ep, _ in near), default=None)
        bad = sorted(wide_pairs(db, metal, sides, d, run),
                     key=lambda x: (x[0].bbox().left, x[0].bbox().bottom))
        fig(out, f"{k}_limit_um", f"{s_um:.3f}")
        fig(out, f"{k}_wide_lines", wideparts.count())
        fig(out, f"{k}_min_space_um",
            "none within twice the limit" if smallest is None else f"{smallest * dbu:.3f}")
        fig(out, f"{k}_violations", len(bad))
        for i, (ep, run_dbu) in enumerate(bad, 1):
            c = ep.bbox().center()
            fig(out, f"{k}_violation_{i}", f"{c.x * dbu:.3f},{c.y * dbu:.3f} um, space "
                f"{ep.distance() * dbu:.3f} um over {run_dbu * dbu:.3f} um")
        total += len(bad)
    fig(out, "wide_space_violations", total)
    return total


# ------------------------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------------------------

def main(argv, out=sys.stdout):
    try:
        args = list(argv)
        top_name, need = None, list(NEEDED)
        path = None
        while args:
            a = args.pop(0)
            if a == "--top" and args:
                top_name = args.pop(0)
            elif a == "--require" and args:
                need += [n for n in args.pop(0).split(",") if n]
            elif a.startswith("-") or path is not None:
                raise Unjudged(f"usage: rules.py LAYOUT.gds [--top CELL] [--require LAYER,...] ({a})")
            else:
                path = a
        if path is None:
            raise Unjudged("usage: rules.py LAYOUT.gds [--top CELL] [--require LAYER,...]")
        for n in need:
            if n not in LAYERS:
                raise Unjudged(f"unknown layer {n}; known: {' '.join(LAYERS)}")
        try:
            import klayout.db as db
        except ImportError as e:
            raise Unjudged(f"no klayout module in {sys.executable}: {e}")

        layout, top = load(db, path, top_name)
        fig(out, "gds", path)
        fig(out, "top", top.name)
        fig(out, "dbu_um", f"{layout.dbu:g}")
        regs = {n: region(db, layout, top, n) for n in LAYERS}
        for n in LAYERS:
            fig(out, f"{n.lower().replace('.', '_')}_polygons", regs[n].count())
        missing = [n for n in need if regs[n].is_empty()]
        if missing:
            raise Unjudged(f"no shape on {' '.join(missing)} under {top.name}")

        nlub = lub(db, layout, top, regs, out)
        nwide = wide(db, layout, regs, out)
        verdict = "fail" if nlub or nwide else "pass"
        fig(out, "verdict", verdict)
        return 1 if verdict == "fail" else 0
    except Unjudged as e:
        fig(out, "error", str(e))
    except (Exception, KeyboardInterrupt) as e:  # a crash is never a pass
        fig(out, "error", f"{type(e).__name__}: {e}")
    fig(out, "verdict", "unjudged")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
