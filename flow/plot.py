# ----------------------------------------------------------------------------
# plot.py  --  picture of the routed logic from the flow's GDS
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH  = 900
HEIGHT = 900
TITLE  = "rx_logic routed on ASAP7, from build/flow (make flow-plot after make flow)"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: {gds} missing; run make flow first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Metal only, because the front-end layers of the cells crowd the picture
    shown = {"M1", "M2", "M3", "M4", "M5", "M6", "M7"}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        words = node.name.split()
        node.visible = "drawing" in words and not shown.isdisjoint(words)
        layers.next()

    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    add_title(png)


# KLayout draws no free text on a picture, so ImageMagick adds the title strip
def add_title(png):
    subprocess.run(["convert", png, "-background", "white", "-gravity", "north", "-splice", "0x36",
                    "-font", "DejaVu-Sans", "-pointsize", "17", "-annotate", "+0+9", TITLE,
                    "-colors", "64", png], check=True)


if __name__ == "__main__":
    main()
