# Picture of the integrator core: writes doc/mudif_intcore.png from build/layout/mudif_intcore.gds
# Run from the project's root with: klayout -zz -r layout/mudif_intcore_png.py

import pya

GDS = "build/layout/mudif_intcore.gds"
PNG = "doc/mudif_intcore.png"

# Layers drawn, bottom to top: (layer, datatype, colour, stipple)
LAYERS = [
    (64, 20, 0xd8d8f0, 0), (65, 44, 0x9ad29a, 0), (65, 20, 0x3c9a3c, 0), (66, 20, 0xd23c3c, 0),
    (67, 20, 0xa0a0a0, 2), (68, 20, 0x3c5ad2, 2), (69, 20, 0xc83cc8, 2), (70, 20, 0x28b4b4, 3),
    (89, 44, 0x505050, 5), (71, 20, 0xd29628, 3),
]

print(f"reading {GDS}")
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(GDS, False)
view.clear_layers()
for layer, datatype, colour, stipple in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@{index + 1}"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 640)
print(f"wrote {PNG}")
