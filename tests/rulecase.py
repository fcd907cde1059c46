# ------------------------------------------------------------------------------------------------
# rulecase.py                a rule test case, text to GDS
# ------------------------------------------------------------------------------------------------
# usage: $PYTHON_EXE tests/rulecase.py CASE.txt OUT.gds
#
# A case is text, one item a line; '#' starts a comment.
#   LAYER x0 y0 x1 y1     a rectangle in the current cell, corners in um
#   cell NAME             later rectangles go in cell NAME (TOP until the first such line)
#   gds missing           no GDS is written (a missing file)
#   gds garbage           a file of bytes that is no layout
#   args ...              the rule script's arguments after the GDS
#   expect exit N         its exit status
#   expect NAME VALUE     a figure: a number within 0.001 (VALUE TOL for another), or a word
# LAYER is a kit name as in sg13g2.lyp: "Activ" for Activ.drawing, "PWell.block" as it stands.
# The numbers come from the kit's file, not from the script under test, so a swapped layer
# there shows. Database unit 1 nm.

import os
import re
import xml.etree.ElementTree as ET

LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def kit_layers():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tree = ET.parse(os.path.join(root, LYP))
    table = {}
    for p in tree.iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        m = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (src or "").strip())
        if name and m:
            table[name.strip()] = (int(m.group(1)), int(m.group(2)))
    if "Activ.drawing" not in table:
        raise RuntimeError(f"no Activ.drawing in {LYP}")
    return table


class Case:
    def __init__(self, path):
        self.path = path
        self.name = os.path.splitext(os.path.basename(path))[0]
        self.cells = {}                          # cell -> [(layer, x0, y0, x1, y1)]
        self.gds = "layout"
        self.args = []
        self.expect = []                         # (name, value, tol)
        cell = "TOP"
        with open(path) as fh:
            for n, line in enumerate(fh, 1):
                w = line.split("#", 1)[0].split()
                if not w:
                    continue
                where = f"{path}:{n}"
                if w[0] == "cell" and len(w) == 2:
                    cell = w[1]
                elif w[0] == "gds" and len(w) == 2 and w[1] in ("missing", "garbage"):
                    self.gds = w[1]
                elif w[0] == "args":
                    self.args = w[1:]
                elif w[0] == "expect" and len(w) in (3, 4):
                    tol = float(w[3]) if len(w) == 4 else 0.001
                    self.expect.append((w[1], w[2], tol))
                elif len(w) == 5:
                    try:
                        x0, y0, x1, y1 = (float(v) for v in w[1:])
                    except ValueError:
                        raise ValueError(f"{where}: corners must be numbers")
                    self.cells.setdefault(cell, []).append((w[0], x0, y0, x1, y1))
                else:
                    raise ValueError(f"{where}: cannot read '{line.strip()}'")
        if not self.expect:
            raise ValueError(f"{path}: no expect line")

    def write(self, out):
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        if os.path.exists(out):
            os.remove(out)
        if self.gds == "missing":
            return
        if self.gds == "garbage":
            with open(out, "wb") as fh:
                fh.write(b"not a layout\x00\x13\x37" * 40)
            return
        import klayout.db as db
        kit = kit_layers()
        layout = db.Layout()
        layout.dbu = 0.001
        for cname, rects in self.cells.items():
            c = layout.create_cell(cname)
            for lname, x0, y0, x1, y1 in rects:
                full = lname if "." in lname else lname + ".drawing"
                if full not in kit:
                    raise ValueError(f"{self.path}: no layer {full} in the kit's {LYP}")
                li = layout.layer(db.LayerInfo(*kit[full]))
                c.shapes(li).insert(db.DBox(x0, y0, x1, y1))
        layout.write(out)


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3:
        sys.exit("usage: rulecase.py CASE.txt OUT.gds")
    Case(sys.argv[1]).write(sys.argv[2])
