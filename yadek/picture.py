# klayout -zz -r yadek/picture.py -rd gds=GDS -rd png=PNG [-rd cell=NAME] [-rd width=PIXELS] [-rd view=cell|block]
import os
import sys

import pya

# a cell: Activ, GatPoly, Cont, Metal1, pSD, NWell and the boundary, with labels; a routed block: Activ,
# Metal1 to Metal5 and the cell boundaries, without labels
VIEWS = {
    "cell": {"layers": ["1/0", "5/0", "6/0", "8/0", "14/0", "31/0", "189/4"], "text": "true", "margin": 0.1},
    "block": {"layers": ["1/0", "8/0", "10/0", "30/0", "50/0", "67/0", "189/4"], "text": "false", "margin": 0.5},
}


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
    setting = VIEWS.get(globals().get("view") or "cell")
    if setting is None:
        print(f"error: view must be one of {', '.join(VIEWS)}", file=sys.stderr)
        sys.exit(2)

    view = pya.LayoutView()
    view.load_layout(gds, False)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", setting["text"])

    layout = view.cellview(0).layout()
    name = globals().get("cell")
    if name:
        view.select_cell(layout.cell(name).cell_index(), 0)
    shown = {tuple(int(v) for v in spec.split("/")) for spec in setting["layers"]}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    top = layout.cell(name) if name else layout.top_cell()
    box = top.dbbox().enlarged(setting["margin"], setting["margin"])
    height = int(pixels * box.height() / box.width())
    view.save_image_with_options(png, pixels, height, 0, 0, 0, box, False)


main()
