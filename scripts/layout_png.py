"""Layout picture of the 4/5 core."""
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core45.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core45_layout.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

# Layers shown, bottom to top (GDS layer, datatype, colour)
layers = [
    (65, 20, 0x40c040),   # diffusion
    (65, 44, 0x2060ff),   # tap
    (66, 20, 0xe02020),   # poly
    (66, 13, 0x800080),   # poly resistor
    (67, 20, 0xc08040),   # li
    (68, 20, 0x2080ff),   # metal1
    (69, 20, 0xff40ff),   # metal2
    (70, 20, 0x40e0e0),   # metal3
    (71, 20, 0xe0c000),   # metal4
]

print(f"layout_png: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds)
view.max_hier()
for layer, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer >= 68 else 1
    view.insert_layer(view.end_layers(), props)
box = view.cellview(index).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
