"""Add the marker layers that Magic leaves out of a GDS: EXTBlock over the poly resistors (rppd,
rhigh) and nSD over rhigh. usage: finish_gds.py RAW.gds OUT.gds TOPCELL"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# EXTBlock and rhigh's nSD lie on the resistor's own pSD, 0.18 um past its poly (Rhi.b, Rhi.c),
# so an rhigh must be drawn without the generator's guard ring
MARGIN_UM = 0.18


def finish(raw, out, top):
    layout = db.Layout()
    layout.read(raw)
    if not layout.has_cell(top):
        raise SystemExit(f"finish_gds: {raw} has no cell {top}")
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        # Magic draws the heads on GatPoly and the body on PolyRes
        body = (db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(polyres))).merged()
        if body.is_empty():
            raise SystemExit(f"finish_gds: resistor cell {cell.name} has no poly")
        block = body.sized(margin)
        cell.shapes(extblock).insert(block)
        if kind == "rhigh":
            cell.shapes(nsd).insert(block)
        marked += 1
    layout.write(out)
    print(f"finish_gds: {top}: EXTBlock added to {marked} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    finish(*sys.argv[1:])
