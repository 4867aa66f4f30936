import os
import sys

import klayout.lay as lay

WIDTH = 800
# NWell, pSD and ThickGateOx cover the whole block and would hide the devices
HIDDEN = {(31, 0), (14, 0), (44, 0)}


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        if (props.source_layer, props.source_datatype) in HIDDEN:
            props.visible = False
            view.set_layer_properties(entry, props)
        entry.next()
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, WIDTH, height)
    if not os.path.getsize(png):
        sys.exit(f"render: {png} is empty")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
