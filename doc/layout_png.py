"""Picture of a GDS with the kit's layer colours, for the design documents."""

import argparse
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800, help="pixels; the height follows the layout")
    args = parser.parse_args(argv)
    if not os.path.exists(args.gds):
        print(f"layout_png: {args.gds}: missing", file=sys.stderr)
        return 1
    if not os.environ.get("PDK_ROOT"):
        print("layout_png: PDK_ROOT is unset", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYERS))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = round(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
