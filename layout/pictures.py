"""Draw a small PNG of each drawn block from its GDS, for the documents.
usage: $PYTHON_EXE layout/pictures.py [--layout build/layout] [--out doc] [CELL ...]"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["gigtune_pa", "gigtune_bank"]
MAX_BYTES = 150_000
WIDTH = 1000

# shown layers, bottom to top; implants, markers, vias and text are left out
SHOWN = {
    (31, 0): "NWell", (1, 0): "Activ", (5, 0): "GatPoly", (128, 0): "PolyRes",
    (8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5",
    (36, 0): "MIM", (126, 0): "TopMetal1", (134, 0): "TopMetal2",
}


def layer_file():
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"pictures: no layer properties at {path} (is PDK_ROOT set?)")
    return path


def picture(gds, cell, png, properties):
    if not gds.is_file():
        raise SystemExit(f"pictures: {gds} is missing: run make layout")
    check = db.Layout()
    check.read(str(gds))
    if not check.has_cell(cell):
        raise SystemExit(f"pictures: {gds} has no cell {cell}")
    box = check.cell(cell).dbbox()
    if box.empty():
        raise SystemExit(f"pictures: {cell} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.active_cellview().cell_name = cell
    view.load_layer_props(str(properties), index, False)
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        if not node.has_children():
            node.visible = visible
            shown += visible
        view.set_layer_properties(layers, node)
        layers.next()
    if not shown:
        raise SystemExit(f"pictures: none of the shown layers is in {properties}")
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    # Halve the picture until it fits, so that a large block still gives a small file.
    width = WIDTH
    for _ in range(5):
        height = max(int(width * box.height() / box.width()), 50)
        view.save_image_with_options(str(png), width, height, 0, 1, 0, db.DBox(), False)
        size = png.stat().st_size
        if size <= MAX_BYTES:
            print(f"pictures: {png} ({width} x {height} px, {size // 1000} kB) of {cell} "
                  f"({box.width():.1f} x {box.height():.1f} um)")
            return
        width //= 2
    raise SystemExit(f"pictures: {png} stays over {MAX_BYTES // 1000} kB")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--layout", default="build/layout", help="folder of CELL.gds")
    parser.add_argument("--out", default="doc", help="folder for CELL.png")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args(argv)
    properties = layer_file()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in args.cells:
        picture(Path(args.layout) / f"{cell}.gds", cell, out / f"{cell}.png", properties)


if __name__ == "__main__":
    main(sys.argv[1:])
