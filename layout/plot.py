# writes the committed picture of a drawn block, by default doc/section1_layout.png
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = globals().get("gds", os.path.join(root, "build/layout/section1.gds"))
png = globals().get("png", os.path.join(root, "doc/section1_layout.png"))

# layer, datatype, colour, from the bottom up
LAYERS = [(31, 0, 0xc8e6c9), (1, 0, 0x2e7d32), (5, 0, 0xd32f2f), (8, 0, 0x1e88e5), (10, 0, 0x8e24aa),
          (30, 0, 0xfb8c00), (50, 0, 0x6d4c41), (67, 0, 0x90a4ae), (36, 0, 0x37474f), (126, 0, 0xfdd835),
          (134, 0, 0x00acc1)]
WIDTH, HEIGHT = 800, 660

view = pya.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for number, datatype, colour in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 0 if number in (31, 1, 67, 36) else 5
    node.transparent = True
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# a flat block gets a picture no taller than it needs; zoom_fit's margin is in proportion
drawn = view.active_cellview().cell.dbbox()
height = min(HEIGHT, round(WIDTH * drawn.height() / drawn.width()))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {png}, {WIDTH} x {height} pixels")
