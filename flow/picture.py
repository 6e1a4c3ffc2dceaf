# klayout -zz -r flow/picture.py -rd gds=build/rf16x8/6_final.gds -rd out=doc/rf16x8.png
import os
import sys

import pya

WIDTH, HEIGHT = 800, 870
# kit layer numbers, drawn from the bottom up
LAYERS = [
    ("NWell", 31, 0, "#c0c0ff"), ("Activ", 1, 0, "#40c040"), ("GatPoly", 5, 0, "#d04040"),
    ("Metal1", 8, 0, "#4060ff"), ("Metal2", 10, 0, "#e0a000"), ("Metal3", 30, 0, "#00b0b0"),
    ("Metal4", 50, 0, "#a040e0"), ("Metal5", 67, 0, "#808080"),
]

if not os.path.exists(gds):
    print(f"picture: no {gds}", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for name, layer, datatype, color in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.name = name
    props.fill_color = props.frame_color = int(color[1:], 16)
    props.dither_pattern = 5 if name in ("NWell", "Metal5") else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
print(f"picture: {out}")
