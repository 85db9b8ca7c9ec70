import sys

import klayout.db as db
import klayout.lay as lay

source, cell, target = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 2000

# layer, fill colour, stipple (0 solid)
layers = [
    ((31, 0), 0xa0a0a0, 9), ((1, 0), 0x00b050, 0), ((14, 0), 0xd0c000, 9),
    ((5, 0), 0xd02020, 0), ((8, 0), 0x3060ff, 5), ((10, 0), 0xc030c0, 5),
    ((30, 0), 0xff9900, 5), ((6, 0), 0x000000, 0), ((19, 0), 0x000000, 0), ((29, 0), 0x000000, 0),
]

layout = db.Layout()
layout.read(source)

shown = layout.cell(cell)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.show_layout(layout, False)
view.select_cell(shown.cell_index(), 0)
view.max_hier()
for (number, datatype), colour, stipple in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = stipple
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = shown.dbbox()
view.save_image(target, width, max(1, int(width * box.height() / box.width())))
