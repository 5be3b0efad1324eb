"""A PNG of the drawn DAC core, from its GDS, through KLayout's own renderer."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, name, colour); later entries are drawn on top
LAYERS = [
    (64, 20, "nwell", 0xb0b0b0),
    (65, 20, "diff", 0x30a030),
    (66, 20, "poly", 0xd03030),
    (67, 20, "li", 0x9060c0),
    (68, 20, "met1", 0x3060e0),
    (69, 20, "met2", 0xe09030),
    (70, 20, "met3", 0x20b0b0),
    (89, 44, "capm", 0xe0e040),
    (71, 20, "met4", 0xc040c0),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(str(args.gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"error: {args.gds} holds {len(tops)} top cells", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    height = round(args.width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), False)
    view.clear_layers()
    for number, datatype, name, colour in LAYERS:
        layer = lay.LayerProperties()
        layer.source = f"{number}/{datatype}@{index + 1}"
        layer.name = name
        layer.fill_color = layer.frame_color = colour
        layer.dither_pattern = 0 if name in ("nwell", "capm") else 2
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
