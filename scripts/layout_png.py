#!/usr/bin/env python3
"""Pictures for the README and datasheet from build/gds: the drawn blocks side by side,
and the whole macro."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
# one cell for each block script beside the shared module
CELLS = sorted(path.stem for path in (ROOT / "layout").glob("ridcav_*.py") if path.stem != "ridcav_layout")
MACRO = "ridcav"
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
GAP_UM = 10.0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "layout_blocks.png")
    parser.add_argument("--macro-out", type=Path, default=ROOT / "doc" / "layout_macro.png")
    args = parser.parse_args()

    # one layout with the cells in a row, bottoms aligned
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ridcav_blocks_view")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(args.gds / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        top.shapes(layout.layer(235, 4)).insert(db.DText(name, db.DTrans(x, box.height() + 2)))
        x += box.width() + GAP_UM
    path = ROOT / "build" / "gds" / "ridcav_blocks_view.gds"
    layout.write(str(path))

    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.out), 1400, 520)
    print(f"wrote {args.out}")

    # the macro at the aspect of its outline
    macro = db.Layout()
    macro.read(str(args.gds / f"{MACRO}.gds"))
    box = macro.cell(MACRO).dbbox()
    view = lay.LayoutView()
    view.load_layout(str(args.gds / f"{MACRO}.gds"), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    width = 1200
    view.save_image(str(args.macro_out), width, int(width * box.height() / box.width()) + 40)
    print(f"wrote {args.macro_out}")


if __name__ == "__main__":
    main()
