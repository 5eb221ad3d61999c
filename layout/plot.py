"""Comparator core plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown in the plot (GDS layer, datatype)
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
}


def main(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(lyp)

    # hide everything but the drawn routing and device layers
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()

    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    print(f"plot: {gds} is {box.width():.1f} x {box.height():.1f} um, writing {png} at {width} x {height}")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) > 3 else 1000)
