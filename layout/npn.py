"""npn.py: the kit's npn13G2 PCell (KLayout's SG13_dev library) as static cells npn13G2_x<Nx>, one GDS.

Run under KLayout in batch mode (layout/core.mk does):  NX="4 8 10" OUT=build/core/npn.gds klayout -b -r layout/npn.py
Magic reads the cells after `gds readonly true` (its own npn generator gives GDS that the kit's deck refuses).
"""
import os
import sys

K = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path.append(K + "/python")
sys.path.append(K + "/python/pycell4klayout-api/source/python")
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

ly = pya.Layout()
ly.dbu = 0.001
for nx in (int(word) for word in os.environ["NX"].split()):
    pc = ly.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    cell = ly.cell(ly.convert_cell_to_static(pc.cell_index()))
    ly.delete_cell(pc.cell_index())
    cell.name = f"npn13G2_x{nx}"
ly.write(os.environ["OUT"])
