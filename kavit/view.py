"""PNG of a layout in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, size=1200):
    """Long side of the picture is `size` pixels, the short side follows the layout's aspect."""
    properties = Path(os.environ.get("PDK_ROOT", "")) / LAYER_PROPERTIES
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout {gds}")
    if not properties.is_file():
        raise FileNotFoundError(f"no layer properties {properties}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        raise ValueError(f"{gds} has an empty top cell")
    scale = size / max(box.width(), box.height())
    width, height = (max(1, round(side * scale * 1.05)) for side in (box.width(), box.height()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kavit.view")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    render(args.gds, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
