# ==============================================================================
# snapshot.py  PNG picture of a drawn block
# ==============================================================================
# Usage: $PYTHON_EXE layout/snapshot.py GDS PNG
# The layer colours come from the kit's KLayout layer properties.

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 800, 600


def main(arguments):
    if len(arguments) != 2:
        print("usage: snapshot.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = arguments
    if not os.path.isfile(gds):
        print(f"snapshot.py: no file {gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                              "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    # The kit's npn13G2 cell carries text on every unit, which would cover
    # the array, so no text is drawn.
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
