# ==============================================================================
# extblock.py   adds the rppd EXTBlock layer to a GDS that Magic wrote
# ==============================================================================
#
# Usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
#
# Magic writes rppd without EXTBlock (111/0). Without it the kit's DRC still
# passes but the resistor is lost from the extracted netlist, so the layer is
# drawn here over every PolyRes body and the GatPoly heads that touch it.

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    grow = int(round(GROW_UM / layout.dbu))
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)

    # per cell, so the layer stays inside the resistor cells
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        cell.shapes(extblock).insert((bodies + heads).merged().sized(grow))
        count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    cells = add_extblock(sys.argv[1], sys.argv[2])
    print(f"extblock: EXTBlock drawn in {cells} cells")
