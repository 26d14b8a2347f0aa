import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]

# Blocks in outline by their wells and MIM plates, the macro's own routes filled.
# layer/datatype: colour
shown = {
    (64, 20): 0xc8e6c9,  # nwell
    (64, 18): 0xfff59d,  # deep n-well
    (65, 20): 0x2e7d32,  # diffusion
    (69, 20): 0xef6c00,  # metal 2
    (70, 20): 0x1565c0,  # metal 3
    (71, 20): 0x6a1b9a,  # metal 4
    (89, 44): 0xd32f2f,  # MIM top plate, outline only
    (97, 44): 0xd32f2f,  # second MIM top plate, outline only
}

view = lay.LayoutView()
view.load_layout(gds, False)
view.max_hier()
for (layer, datatype), colour in shown.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    if datatype == 44:
        props.dither_pattern = 1
        props.width = 2
    elif layer in (64, 71):
        props.dither_pattern = 0 if layer == 64 else 5
    else:
        props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 520)
if not os.path.getsize(png):
    sys.exit(f"{png} is empty")
