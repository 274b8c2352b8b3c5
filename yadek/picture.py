# klayout -zz -r yadek/picture.py -rd gds=GDS -rd png=PNG [-rd cell=NAME] [-rd width=PIXELS]
import os
import sys

import pya

LAYERS = ["1/0", "5/0", "6/0", "8/0", "14/0", "31/0", "189/4"]


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        print("error: give -rd gds=FILE -rd png=FILE", file=sys.stderr)
        sys.exit(2)
    if not os.path.isfile(gds):
        print(f"error: {gds} is missing", file=sys.stderr)
        sys.exit(2)
    pixels = int(globals().get("width") or 1600)

    view = pya.LayoutView()
    view.load_layout(gds, False)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    layout = view.cellview(0).layout()
    name = globals().get("cell")
    if name:
        view.select_cell(layout.cell(name).cell_index(), 0)
    shown = {tuple(int(v) for v in spec.split("/")) for spec in LAYERS}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    top = layout.cell(name) if name else layout.top_cell()
    box = top.dbbox().enlarged(0.1, 0.1)
    height = int(pixels * box.height() / box.width())
    view.save_image_with_options(png, pixels, height, 0, 0, 0, box, False)


main()
