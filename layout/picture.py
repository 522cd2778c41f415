import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
window = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None

# layers shown, bottom to top, as (layer, datatype, colour)
LAYERS = [
    (64, 20, 0x9fc5e8),   # nwell
    (65, 20, 0x6aa84f),   # diffusion
    (66, 20, 0xcc0000),   # poly
    (67, 20, 0x674ea7),   # local interconnect
    (68, 20, 0x3d85c6),   # metal1
    (69, 20, 0xe69138),   # metal2
    (70, 20, 0x38761d),   # metal3
    (71, 20, 0xa64d79),   # metal4
    (89, 44, 0x999999),   # mim capacitor
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

if window:
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()
view.save_image(png, 1600, 1000 if window else 720)
