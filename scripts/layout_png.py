"""Small PNG of a drawn block, from its GDS, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"layout_png: no layout at {args.gds}")
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"layout_png: no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(str(args.png), args.width, height)
    if not args.png.is_file():
        sys.exit(f"layout_png: {args.png} was not written")


if __name__ == "__main__":
    main()
