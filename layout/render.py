# ============================================================================
# render.py   writes doc/img/BLOCK_layout.png from build/gds/BLOCK.gds for
#             each block named on the command line
# ============================================================================
import sys

import klayout.lay as lay

HEIGHT = 800

# Drawn layers worth seeing, bottom up, with their fill colours
SHOWN = [
    ((64, 20), 0xa0c8a0),  # nwell
    ((65, 20), 0x40a040),  # diff
    ((65, 44), 0x208020),  # tap
    ((66, 20), 0xd03030),  # poly
    ((67, 20), 0x9070c0),  # li
    ((68, 20), 0x4070e0),  # met1
    ((69, 20), 0xe0a020),  # met2
    ((70, 20), 0x20b0b0),  # met3
    ((89, 44), 0x806040),  # capm
    ((71, 20), 0xc040c0),  # met4
]


def render(block):
    gds, png = f"build/gds/{block}.gds", f"doc/img/{block}_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = int(round(HEIGHT * box.width() / box.height()))
    view.save_image(png, width, HEIGHT)
    print(f"{png}: {width} x {HEIGHT} px")


for name in sys.argv[1:]:
    render(name)
