#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers shown: active, poly, metal3, metal4 and the MIM outline, so that the
# transistor rows under the plates stay visible.
SHOWN = {(1, 0), (5, 0), (30, 0), (50, 0), (36, 0)}
OUTLINE = {(36, 0)}
HOLLOW = 1


def render(gds, png, width):
    layout = db.Layout()
    layout.read(str(gds))
    if layout.top_cells() == []:
        raise SystemExit(f"{gds} holds no cell")
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    for node in view.each_layer():
        source = node.source_layer, node.source_datatype
        node.visible = source in SHOWN
        if source in OUTLINE:
            node.dither_pattern = HOLLOW
            node.width = 1
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of a drawn cell from its GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        sys.exit(f"no GDS at {args.gds}")
    render(args.gds, args.png, args.width)
    print(f"{args.png}: {args.png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
