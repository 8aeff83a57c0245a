"""Draws doc/nlb_column.png from the GDS that layout/nlb_column.tcl writes."""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/nlb_column.gds"
PNG = "doc/nlb_column.png"

# GDS layer, colour
LAYERS = [
    ((31, 0), 0xb0e0b0),   # NWell
    ((1, 0), 0x40a040),    # Activ
    ((5, 0), 0xd04040),    # GatPoly
    ((6, 0), 0x202020),    # Cont
    ((8, 0), 0x4060ff),    # Metal1
    ((10, 0), 0xe0a000),   # Metal2
    ((30, 0), 0x00b0c0),   # Metal3
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if layer in (31, 6) else 1
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()

# Tall and narrow like the column
box = view.active_cellview().layout().top_cell().dbbox()
height = 900
width = int(height * box.width() / box.height()) + 1
view.save_image(PNG, width, height)
print(f"wrote {PNG}, {width} x {height} px", file=sys.stderr)
