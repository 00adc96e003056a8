"""Core layout picture"""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=900):
    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    print(f"core_png: {box.width():.1f} x {box.height():.1f} um into {png} ({width} x {height})")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
