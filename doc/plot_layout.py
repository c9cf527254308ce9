#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  Picture of the drawn core from its GDS
# ----------------------------------------------------------------------------
# Needs the klayout module ($PYTHON_EXE), e.g.
#   $PYTHON_EXE doc/plot_layout.py build/layout/lapzrect_core.gds doc/layout.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640

# drawn layers shown, bottom to top (GDS layer, datatype)
SHOWN = [
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4
    (89, 44),   # capm
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)

    shown = {f"{layer}/{datatype}" for layer, datatype in SHOWN}
    node = view.begin_layers()
    while not node.at_end():
        current = node.current()
        current.visible = current.source.split("@")[0] in shown
        node.next()

    layout = view.cellview(0).layout()
    box = layout.top_cell().bbox().to_dtype(layout.dbu)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"{png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
