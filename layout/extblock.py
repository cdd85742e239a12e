"""Add the EXTBlock marker over each rppd in a GDS that Magic wrote.

Magic writes rppd without EXTBlock (111/0), and the kit's extraction then misses the
resistor. The kit's own rppd cell carries EXTBlock over the salicide block, stretched
0.61 um along the resistor over both heads, so the same area is added to every rppd
cell here, in place. It must stop short of the guard ring, whose contacts would
otherwise count as resistor contacts.

Written inside a larger cell, Magic also moves the pSD over the resistor body up to
the parent, which leaves the rppd cell with a pSD ring only and no resistor when the
GDS is read back cell by cell. The rppd cell's pSD is therefore filled to its outline,
as Magic writes it for the resistor's own block.
"""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
PSD = (14, 0)
HEAD = 0.61  # um, along the resistor
EXTBLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    layout = db.Layout()
    layout.read(sys.argv[1])
    salblock = layout.layer(*SALBLOCK)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.shapes(salblock)).merged()
        if region.count() != 1:
            sys.exit(f"error: {cell.name} has {region.count()} salicide blocks, one expected")
        region = region.sized(0, int(round(HEAD / layout.dbu)), 2)
        implant = db.Region(cell.shapes(psd))
        if implant.is_empty():
            sys.exit(f"error: {cell.name} has no pSD")
        cell.shapes(psd).clear()
        cell.shapes(psd).insert(implant.bbox())
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(region)
        marked += 1
    layout.write(sys.argv[1])
    print(f"EXTBlock added to {marked} rppd cells")


if __name__ == "__main__":
    main()
