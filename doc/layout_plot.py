# ----------------------------------------------------------------------------
# layout_plot.py        generates doc/ldo_core_layout.png from the core GDS
# ----------------------------------------------------------------------------
"""klayout -zz -r doc/layout_plot.py [-rd gds=GDS] [-rd png=PNG] [-rd box=x0,y0,x1,y1]"""

import pya

gds = globals().get("gds", "build/layout/ldo_core.gds")
png = globals().get("png", "doc/ldo_core_layout.png")
area = globals().get("box", "")

# layer, colour
LAYERS = [
    ((64, 20), 0xa0a0a0),   # nwell
    ((65, 20), 0x20a020),   # diffusion
    ((65, 44), 0x208020),   # tap
    ((66, 20), 0xd02020),   # poly
    ((67, 20), 0x8040c0),   # li
    ((68, 20), 0x2060ff),   # metal1
    ((69, 20), 0xff40ff),   # metal2
    ((70, 20), 0x00c0c0),   # metal3
    ((71, 20), 0xffa000),   # metal4
    ((89, 44), 0x804000),   # capm
]

view = pya.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
if area:
    x0, y0, x1, y1 = (float(v) for v in area.split(","))
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
view.save_image(png, 1000, 1000)
