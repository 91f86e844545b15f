# Layout plot

import os

import pya

LAYERS = [
    ("nwell", 64, 20, "#d8c8a0"), ("dnwell", 64, 18, "#b0b0e0"),
    ("diff", 65, 20, "#60b060"), ("tap", 65, 44, "#90c090"),
    ("poly", 66, 20, "#d04040"), ("li", 67, 20, "#8080ff"),
    ("met1", 68, 20, "#4070e0"), ("met2", 69, 20, "#e080e0"),
    ("met3", 70, 20, "#40c0c0"), ("capm", 89, 44, "#f0a030"),
    ("met4", 71, 20, "#707070"),
]

gds = globals().get("gds", "build/gds/qfg_buffer.gds")
png = globals().get("png", "doc/img/qfg_buffer_layout.png")

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# show the drawn layers
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = {"met3": 5, "nwell": 5, "dnwell": 5, "capm": 1, "met4": 1}.get(name, 0)
    view.insert_layer(view.end_layers(), props)

# write the picture
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 900, 1300)
print(f"plot_layout: wrote {png}")
