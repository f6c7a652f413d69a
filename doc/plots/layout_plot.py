# Picture of the capacitor array
# Run with klayout -zz -r doc/plots/layout_plot.py -rd gds=GDS -rd png=PNG
import pya

# layers shown, bottom to top, as (layer, datatype, fill colour)
LAYERS = [
    (70, 20, 0x9fc7c7),
    (68, 20, 0x3050c0),
    (69, 20, 0xb040b0),
    (89, 44, 0xe0b000),
    (71, 20, 0xc03030),
]

print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 560)
print(f"wrote {png}")
