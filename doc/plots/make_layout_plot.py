#!/usr/bin/env python3
"""Plot of the drawn core for the block notes.

Usage: $PYTHON_EXE doc/plots/make_layout_plot.py build/layout/dilvox_core.gds doc/plots/layout_core.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # diffusion, poly, metals and the MIM plate only; implants and markers hide the wiring
    shown = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44),
             (64, 20), (71, 5)}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        info = view.cellview(0).layout().get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
        properties.visible = info is not None and (info.layer, info.datatype) in shown
        view.set_layer_properties(layer, properties)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    frame = view.cellview(0).cell.dbbox().enlarged(5, 5)
    view.zoom_box(frame)
    view.save_image(png, WIDTH, int(WIDTH * frame.height() / frame.width()))
    print(f"{png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main()
