import os
import sys

import klayout.lay as lay

view_name, gds, png = sys.argv[1], sys.argv[2], sys.argv[3]

# A few layers only, so that the floorplan stays readable at this size. The core shows its
# devices, the macro its own routes. Each entry is layer/datatype: colour and dither pattern,
# where 0 is solid, 5 hatched and 1 an outline drawn 2 or 3 pixels wide.
views = {
    "core": ((900, 760), {
        (64, 20): (0xc8e6c9, 0),  # nwell
        (64, 18): (0xfff59d, 0),  # deep n-well
        (65, 20): (0x2e7d32, 5),  # diffusion
        (66, 20): (0xd32f2f, 5),  # poly
        (68, 20): (0x1565c0, 5),  # metal 1
        (69, 20): (0xef6c00, 5),  # metal 2
        (89, 44): (0x6a1b9a, 1),  # MIM top plate
    }),
    "macro": ((1000, 520), {
        (64, 20): (0xc8e6c9, 0),  # nwell
        (64, 18): (0xfff59d, 0),  # deep n-well
        (65, 20): (0x2e7d32, 0),  # diffusion
        (69, 20): (0xef6c00, 0),  # metal 2
        (70, 20): (0x1565c0, 0),  # metal 3
        (71, 20): (0x6a1b9a, 5),  # metal 4
        (89, 44): (0xd32f2f, 1),  # MIM top plate
        (97, 44): (0xd32f2f, 1),  # second MIM top plate
    }),
}
(width, height), shown = views[view_name]

view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for (layer, datatype), (colour, pattern) in shown.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    if pattern == 1:
        props.width = 3 if view_name == "core" else 2
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
if not os.path.getsize(png):
    sys.exit(f"{png} is empty")
