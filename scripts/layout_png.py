# ----------------------------------------------------------------------------
# layout_png.py   pictures of the bit cell and the array
# ----------------------------------------------------------------------------
# $PYTHON_EXE scripts/layout_png.py   (after make layout)
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# cell, picture, width and height in pixels, port names shown
PICTURES = [
    ("kea_bitcell", "doc/kea_bitcell.png", 900,  560, True),
    ("kea_array",   "doc/kea_array.png",   1000, 540, False),
]


def draw(cell, png, width, height, texts):
    gds = os.path.join(ROOT, "build/layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: {gds} is missing, run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if texts else "false")
    index = view.load_layout(gds, True)
    view.cellview(index).cell_name = cell
    if os.path.isfile(LAYERS):
        view.load_layer_props(LAYERS)

    # hide the implant, marker and fill layers so the masks that carry the
    # circuit stay readable
    hidden = {(7, 0), (14, 0), (28, 0), (22, 0), (1, 22), (5, 22), (8, 22)}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        info = view.cellview(index).layout().get_info(props.layer_index()) \
            if props.layer_index() >= 0 else None
        if info is None or (info.layer, info.datatype) in hidden:
            props.visible = False
        view.set_layer_properties(layer, props)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, png), width, height)


for cell, png, width, height, texts in PICTURES:
    draw(cell, png, width, height, texts)
    size = os.path.getsize(os.path.join(ROOT, png))
    print(f"{png}: {size // 1024} kB")
