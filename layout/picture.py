# ==============================================================================
#  picture.py  --  PNG of a GDS through KLayout, for the docs
# ==============================================================================
# Run as: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/picture.py

import pya

# sky130 drawing layers shown, bottom to top
colours = {
    (65, 20): 0x2e9e3e,   # diff
    (65, 44): 0x2e9e3e,   # tap
    (66, 20): 0xd0302a,   # poly
    (67, 20): 0x8c5fb0,   # li1
    (68, 20): 0x3060d0,   # met1
    (69, 20): 0xd040c0,   # met2
    (70, 20): 0x20b0b0,   # met3
    (89, 44): 0xe09020,   # capm
    (71, 20): 0x806020,   # met4
    (72, 20): 0x606060,   # met5
}

view = pya.LayoutView()
view.load_layout(gds, 0)
layout = view.cellview(0).layout()
view.clear_layers()
for (layer, datatype), colour in colours.items():
    if layout.find_layer(layer, datatype) is None:
        continue
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 700, 1300)
