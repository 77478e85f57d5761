import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

# drawing layers of interest, bottom up
layers = [
    ("64/20", "#c0c0ff", "nwell"),
    ("65/20", "#40c040", "diff"),
    ("66/20", "#d04040", "poly"),
    ("67/20", "#b080ff", "li"),
    ("68/20", "#4060ff", "met1"),
    ("69/20", "#e060e0", "met2"),
    ("70/20", "#40d0d0", "met3"),
    ("71/20", "#e0c040", "met4"),
    ("72/20", "#808080", "met5"),
    ("89/44", "#ff8000", "capm"),
]

view = lay.LayoutView()
view.load_layout(gds, True)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
for source, color, name in layers:
    node = lay.LayerProperties()
    node.source = source
    node.name = name
    node.fill_color = int(color[1:], 16)
    node.frame_color = int(color[1:], 16)
    node.dither_pattern = 2
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = view.box()
height = max(1, int(size * box.height() / box.width()))
view.save_image(png, size, height)
