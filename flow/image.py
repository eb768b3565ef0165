#!/usr/bin/env python3
# Routed logic as a PNG

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("image: the klayout module is missing; run this script with $PYTHON_EXE")


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic's GDS from the stock flow as a PNG.")
    parser.add_argument("--results", type=Path, required=True, help="the flow's results folder")
    parser.add_argument("--png", type=Path, required=True)
    parser.add_argument("--pixels", type=int, default=500)
    args = parser.parse_args()

    gds = args.results / "6_final.gds"
    layers = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/ihp-sg13g2/sg13g2.lyp"
    for path in (gds, layers):
        if not path.is_file():
            sys.exit(f"image: {path} is missing")

    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # Hide fill and text so that cells and routing read at this size
    for layer in view.each_layer():
        name = layer.source
        if "/22" in name or "/25" in name or "TEXT" in layer.name.upper():
            layer.visible = False

    print(f"image: {gds} -> {args.png}")
    view.save_image(str(args.png), args.pixels, args.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
