# Picture of a GDS with the kit's layer colours
import os
import sys

import klayout.lay as lay

LAYERS = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20", "72/20"]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # the main layers only, so that cuts and implants do not hide the wiring
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        props.visible = f"{props.source_layer}/{props.source_datatype}" in LAYERS
        view.set_layer_properties(layers, props)
        layers.next()

    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
