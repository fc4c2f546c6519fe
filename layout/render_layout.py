"""Layout picture."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG of a GDS layout.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"render_layout: {args.gds} is missing", file=sys.stderr)
        return 1

    # Load with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # Keep the picture's aspect ratio that of the cell
    box = view.box()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(str(args.png), args.width, height)
    print(f"render_layout: wrote {args.png} ({args.width} x {height})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
