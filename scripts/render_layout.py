# ----------------------------------------------------------------------------
# render_layout.py    layout to a small PNG through KLayout
# ----------------------------------------------------------------------------
#
# python render_layout.py LAYOUT.gds OUTPUT.png [WIDTH]

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit("usage: render_layout.py LAYOUT.gds OUTPUT.png [WIDTH]")
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 800
    if not os.path.isfile(source):
        sys.exit(f"{source}: missing")

    # kit layer colours
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"{properties}: missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # height from the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"{source}: empty top cell")
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(target, width, height)
    print(f"{target}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
