import os
import sys

import klayout.lay as lay

# Layers shown, as (layer, datatype): wells, diffusion and implants for the
# devices, then the wiring. Contacts and markers are left out to keep the
# picture readable at this size.
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (68, 44),  # via
    (69, 20),  # met2
    (69, 44),  # via2
    (70, 20),  # met3
}

WIDTH = 900


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    source, target = arguments
    if not os.path.isfile(source):
        sys.exit(f"no layout at {source}")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"no layer properties at {properties}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(source, True)
    view.load_layer_props(properties)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None or top.name != "bbpd":
        sys.exit(f"{source} has no single top cell named bbpd")

    shown = 0
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        shown += node.visible
        iterator.next()
    if shown == 0:
        sys.exit("none of the drawn layers is in the layer properties")

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(target, WIDTH, height)
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um, {WIDTH} x {height} px")


if __name__ == "__main__":
    main(sys.argv[1:])
