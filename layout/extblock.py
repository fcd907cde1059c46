# ------------------------------------------------------------------------------------------------
# extblock.py                EXTBlock over each rppd that Magic wrote
# ------------------------------------------------------------------------------------------------
# $PYTHON_EXE layout/extblock.py GDS. Magic writes rppd without EXTBlock (111/0); the kit's own
# PCell draws it over the resistor's pSD, so this copies each rppd cell's pSD (14/0) to 111/0,
# in place. Fails when the file has no rppd cell.
import sys
import klayout.db as db

gds = sys.argv[1]
ly = db.Layout()
ly.read(gds)
psd = ly.layer(14, 0)
ext = ly.layer(111, 0)
cells = [c for c in ly.each_cell() if c.name.startswith("rppd_")]
if not cells:
    sys.exit(f"extblock: no rppd cell in {gds}")
for c in cells:
    c.shapes(ext).clear()
    c.shapes(ext).insert(db.Region(c.shapes(psd)).merged())
ly.write(gds)
print(f"extblock: {len(cells)} rppd cells in {gds}")
