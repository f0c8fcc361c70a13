"""Pictures of the drawn blocks for the docs: docs/layout_stage.png, docs/layout_array.png, docs/layout_bias.png
and docs/layout_core.png.

Run with the Python that has the klayout module, after `make layout`:
    $PYTHON_EXE layout/pictures.py build/layout docs
Each GDS is drawn with the kit's layer colours (sg13g2.lyp), all levels shown, on a white background, and
written as a PNG whose text chunk says that this script made it. The stage is drawn at 18 pixels a micron
(so its devices can be told apart), the array whole at 2.2 pixels a micron, the bias at 3 and the whole core
(tdc_inbuf, tdc_bias and the array) at 1.2.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PICTURES = {"vdl_stage": ("layout_stage.png", 18.0), "vdl_array": ("layout_array.png", 2.2),
            "tdc_bias": ("layout_bias.png", 3.0), "tdc_core": ("layout_core.png", 1.2)}


def draw(gds, png, pixels_per_um):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LYP))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    width = max(1, round(box.width() * pixels_per_um))
    height = max(1, round(box.height() * pixels_per_um))
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main(built, docs):
    for cell, (name, scale) in PICTURES.items():
        gds = Path(built) / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"error: {gds}: no such file; run `make layout` first")
        draw(gds, Path(docs) / name, scale)
        print(f"wrote {Path(docs) / name} ({(Path(docs) / name).stat().st_size} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout/pictures.py BUILT_LAYOUT_FOLDER DOCS_FOLDER")
    main(*sys.argv[1:])
