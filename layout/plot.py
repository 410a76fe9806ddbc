"""Picture of a drawn cell from its GDS, with the kit's KLayout layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

SHOWN = {"64/20", "65/20", "66/20", "66/44", "67/20", "67/44", "68/20", "68/44", "69/20", "67/5",
         "68/5", "64/5", "68/16", "69/16", "93/44", "94/20", "95/20", "65/44"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    lyp = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not lyp.is_file():
        raise SystemExit(f"no layer properties at {lyp}")
    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
