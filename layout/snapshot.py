"""A layout drawn to a PNG by KLayout's layout view."""

import pya

WIDTH = 1600
HEIGHT = 620

# layer, colour and dither pattern, drawn bottom up
LAYERS = [
    ((1, 0), 0x2e8b57, 0),    # Activ
    ((5, 0), 0xd03030, 0),    # GatPoly
    ((8, 0), 0x3050d0, 5),    # Metal1
    ((10, 0), 0x9050c0, 9),   # Metal2
    ((30, 0), 0xe08020, 9),   # Metal3
    ((50, 0), 0x20a0a0, 10),  # Metal4
    ((67, 0), 0x808080, 11),  # Metal5
    ((36, 0), 0xe0c000, 12),  # MIM
    ((126, 0), 0x604020, 13), # TopMetal1
    ((134, 0), 0x30a0e0, 14), # TopMetal2
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"snapshot.py: {png}")
