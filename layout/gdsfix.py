"""gdsfix.py: adds what Magic leaves out of an IHP resistor in its GDS, in place.

Magic writes rppd without EXTBlock (111/0), which the kit's rules and LVS need over the resistor. As in the
kit's own rppd cell, EXTBlock covers the resistor's pSD (14/0) and SalBlock (28/0).
    $PYTHON_EXE layout/gdsfix.py build/core/vco_core.gds
"""
import sys

import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
psd, salblock, extblock = ly.layer(14, 0), ly.layer(28, 0), ly.layer(111, 0)
fixed = 0
for cell in ly.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
    cell.shapes(extblock).clear()
    cell.shapes(extblock).insert(region.merged())
    fixed += 1
ly.write(path)
print(f"gdsfix: EXTBlock added to {fixed} rppd cells of {path}")
