import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# A few layers only, so that the floorplan stays readable at this size.
# layer/datatype: colour
shown = {
    (64, 20): 0xc8e6c9,  # nwell
    (64, 18): 0xfff59d,  # deep n-well
    (65, 20): 0x2e7d32,  # diffusion
    (66, 20): 0xd32f2f,  # poly
    (68, 20): 0x1565c0,  # metal 1
    (69, 20): 0xef6c00,  # metal 2
    (89, 44): 0x6a1b9a,  # MIM top plate, outline only, drawn last
}

view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for (layer, datatype), colour in shown.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    if (layer, datatype) == (89, 44):
        props.dither_pattern = 1
        props.width = 3
    elif layer == 64:
        props.dither_pattern = 0
    else:
        props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 760)
if not os.path.getsize(png):
    sys.exit(f"{png} is empty")
