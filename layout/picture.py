#!/usr/bin/env python3
# Picture of the drawn core
#
# Makes doc/core.png, the committed picture of fennel_core (make picture).

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# layers shown, in drawing order: (layer, datatype, colour, hatch pattern index)
LAYERS = [
    (31, 0, 0x9db8d8, 0),   # NWell
    (1, 0, 0x3c9a3c, 0),    # Activ
    (128, 0, 0xd08040, 0),  # PolyRes
    (5, 0, 0xc03030, 0),    # GatPoly
    (8, 0, 0x3050c0, 0),    # Metal1
    (10, 0, 0xc0a020, 0),   # Metal2
    (30, 0, 0x9040b0, 0),   # Metal3
    (67, 0, 0x40a0a0, 0),   # Metal5
    (36, 0, 0x606060, 0),   # MIM
    (126, 0, 0xb06080, 0),  # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description="Draw the core layout as a PNG")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of the GDS files")
    parser.add_argument("--out", default=str(ROOT / "doc" / "core.png"), help="picture to write")
    parser.add_argument("--width", type=int, default=900, help="width in pixels")
    args = parser.parse_args()

    import klayout.db as db
    import klayout.lay as lay

    # load the assembly
    source = Path(args.gds) / "fennel_core.gds"
    if not source.is_file():
        raise SystemExit(f"picture: missing {source}; run make layout first")
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    box = top.dbbox()
    print(f"picture: loaded {top.name} ({box.width():.1f} by {box.height():.1f} um)", flush=True)

    # show the chosen layers only
    view = lay.LayoutView()
    index = view.load_layout(str(source), True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # write the picture
    height = int(args.width * box.height() / box.width())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height)
    print(f"picture: wrote {args.out} ({os.path.getsize(args.out) // 1024} kB)", flush=True)


if __name__ == "__main__":
    sys.exit(main())
