# Layout picture for the documents

import sys

import klayout.lay as lay

# Colours of the drawn layers, the rest hidden
COLOURS = {
    (64, 20): 0xc8c8a0,
    (65, 20): 0x20a020,
    (65, 44): 0x60c060,
    (66, 20): 0xd02020,
    (67, 20): 0x8080ff,
    (68, 20): 0x2060d0,
    (69, 20): 0xd070d0,
    (70, 20): 0x30b0b0,
    (89, 44): 0xe0a040,
    (71, 20): 0x8060c0,
    (72, 20): 0x909090,
}

source, target = sys.argv[1], sys.argv[2]
width, height = (int(size) for size in sys.argv[3:5]) if len(sys.argv) > 4 else (900, 780)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source, False)
layout = view.active_cellview().layout()

# Give each layer its colour, lowest first
view.clear_layers()
for (layer, datatype), colour in COLOURS.items():
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0 if (layer, datatype) == (64, 20) else 5
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()

print(f"render: {source} to {target}")
view.save_image(target, width, height)
