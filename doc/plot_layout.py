import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.max_hier()

# LAYER COLOURS
# Only the layers that show the floorplan; the rest stay hidden to keep the image small.
colours = {
    (64, 18): "#9a6fd1", (64, 20): "#c9b458", (65, 20): "#35a24a", (66, 20): "#d43b3b",
    (68, 20): "#3b6fd4", (69, 20): "#d47a3b", (70, 20): "#39b3b3", (71, 20): "#8c5a2b",
    (72, 20): "#6b6b6b", (89, 44): "#e0a020",
}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    key = (properties.source_layer, properties.source_datatype)
    properties.visible = key in colours
    if key in colours:
        properties.fill_color = int(colours[key][1:], 16)
        properties.frame_color = int(colours[key][1:], 16)
        properties.dither_pattern = 1 if key[0] in (70, 71, 72, 89) else 0
    view.set_layer_properties(layer, properties)
    layer.next()

# The image keeps the block's aspect ratio, 1000 pixels along its longer side.
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
scale = 1000 / max(box.width(), box.height())
view.save_image(target, round(box.width() * scale), round(box.height() * scale))
