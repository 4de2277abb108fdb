#!/usr/bin/env python3
"""Add the EXTBlock layer that Magic leaves out of rppd resistors in its GDS."""
import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)


def main():
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    gatpoly, polyres = layout.layer(*GATPOLY), layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    resistors = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        # one block over every unit and its heads, 0.18 um past the poly (Rppd.d)
        region = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
        cell.shapes(extblock).insert(region.bbox().enlarged(round(0.18 / layout.dbu)))
        resistors += 1
    if not resistors:
        sys.exit(f"{path}: no rppd found")
    layout.write(path)


if __name__ == "__main__":
    main()
