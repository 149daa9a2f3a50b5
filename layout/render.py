"""PNG of a drawn cell from its GDS, in the kit's layer colours."""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# palette PNG of about 100 kB at most with the title band of bogvco.plots
WIDTH = 1000


def render(gds, png, width=WIDTH):
    """The whole cell at WIDTH pixels, cropped to its outline with a small margin."""
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        raise ValueError(f"{gds}: empty layout")
    height = max(200, min(2 * width, round(width * box.height() / box.width())))
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py CELL.gds OUT.png")
    if not pathlib.Path(sys.argv[1]).is_file():
        raise SystemExit(f"no layout at {sys.argv[1]}")
    render(sys.argv[1], sys.argv[2])
