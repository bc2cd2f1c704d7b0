# ==============================================================================
# extblock.py  EXTBlock over the rppd bodies of a GDS
# ==============================================================================
# Usage: $PYTHON_EXE layout/extblock.py GDS
# Magic writes rppd without EXTBlock, and reads a body back as a resistor only
# where EXTBlock covers it. The file is rewritten in place.

import os
import sys

import klayout.db as db

POLYRES  = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.18
MERGE_UM = 0.155


def main(arguments):
    if len(arguments) != 1:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    gds = arguments[0]
    if not os.path.isfile(gds):
        print(f"extblock.py: no file {gds}", file=sys.stderr)
        return 1

    layout = db.Layout()
    layout.read(gds)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        print(f"extblock.py: no rppd body (PolyRes) in {gds}", file=sys.stderr)
        return 1
    extblock = layout.layer(*EXTBLOCK)

    grow  = round(GROW_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    bodies = 0
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(polyres))
        if region.is_empty():
            continue
        bodies += region.count()
        cover = region.sized(grow).sized(merge).sized(-merge)
        cell.shapes(extblock).insert(cover)

    if bodies == 0:
        print(f"extblock.py: no rppd body (PolyRes) in {gds}", file=sys.stderr)
        return 1
    layout.write(gds)
    print(f"extblock.py: EXTBlock over {bodies} rppd bodies in {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
