import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the top cell of a GDS file into a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.load_layer_props(layers)
    view.max_hier()

    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"{arguments.gds} has {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    box = tops[0].dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    view.save_image(arguments.png, arguments.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
