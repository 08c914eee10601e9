# Layout picture

# Run as: klayout -zz -r tools/layout_png.py -rd gds=build/layout/preamp_pair.gds -rd png=doc/preamp_pair_layout.png

import os
import pya

gds_path = globals().get("gds", "build/layout/preamp_pair.gds")
png_path = globals().get("png", "doc/preamp_pair_layout.png")
width = int(globals().get("width", "1000"))

# Layers drawn, bottom to top: (layer, datatype, colour, dither pattern)
layers = [
    (31, 0, 0x80ff80, 9),    # NWell
    (1, 0, 0x00c000, 0),     # Activ
    (5, 0, 0xff0000, 0),     # GatPoly
    (128, 0, 0xc06000, 0),   # PolyRes
    (8, 0, 0x4060ff, 5),     # Metal1
    (10, 0, 0xc000c0, 5),    # Metal2
    (30, 0, 0x00c0c0, 5),    # Metal3
    (50, 0, 0xc0c000, 5),    # Metal4
    (67, 0, 0xff8000, 5),    # Metal5
    (36, 0, 0x808080, 3),    # MIM
    (126, 0, 0x604020, 13),  # TopMetal1
]

# Load the layout
print(f"layout_png: reading {gds_path}")
view = pya.LayoutView()
view.load_layout(gds_path, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.clear_layers()
for layer, datatype, colour, pattern in layers:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()

# Write the picture, keeping the aspect ratio of the cell
box = view.active_cellview().cell.dbbox()
height = max(1, int(width * box.height() / box.width()))
os.makedirs(os.path.dirname(png_path) or ".", exist_ok=True)
view.save_image(png_path, width, height)
print(f"layout_png: wrote {png_path} ({width} x {height}, {os.path.getsize(png_path)} bytes)")
