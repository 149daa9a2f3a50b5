"""Renders the routed logic from the flow's final GDS to a PNG, with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "bogvco_logic" / "base" / "6_final.gds"
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# the routed logic at 1600 pixels made a PNG of 1.9 MB, and at 900 pixels a palette PNG of 188 kB
PIXELS = 800


def render(gds, png, pixels=PIXELS):
    for path in (gds, LAYERS):
        if not pathlib.Path(path).is_file():
            raise FileNotFoundError(f"no {path}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    pathlib.Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), pixels, pixels, 0, 2, 0, view.box(), False)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--pixels", type=int, default=PIXELS)
    arguments = parser.parse_args()
    try:
        render(arguments.gds, arguments.out, arguments.pixels)
    except FileNotFoundError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
