"""Copy the kit's npn13G2 cell and its base subcell into a GDS of their own.

Magic's npn generator writes GDS that the kit's deck refuses, so the core takes the
kit's drawn cell instead. Reading the whole kit library into Magic would load about
60 cells.
"""

import os
import sys

import klayout.db as db

CELL = "npn13G2"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: kit_npn.py OUT.gds")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
    layout = db.Layout()
    layout.read(kit)
    cell = layout.cell(CELL)
    if cell is None:
        sys.exit(f"error: {kit} has no cell {CELL}")

    keep = {cell.cell_index()} | set(cell.called_cells())
    for other in [c.cell_index() for c in layout.each_cell()]:
        if other not in keep:
            layout.delete_cell(other)
    layout.write(sys.argv[1])


if __name__ == "__main__":
    main()
