# heskim core layout picture

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["cmi_mirror", "memory", "mirror_1to5"]
SHOWN = {
    (64, 20): 0x2060c0, (65, 20): 0x20a020, (65, 44): 0x108080, (66, 20): 0xd02020,
    (67, 20): 0x9060c0, (68, 20): 0x3050ff, (69, 20): 0xe0a000, (70, 20): 0x00b0b0,
    (71, 20): 0xa040a0, (89, 44): 0x804000,
}

# place the three cells side by side in one layout
source, target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"), sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
x = 0
for name in CELLS:
    part = db.Layout()
    part.read(str(source / f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 5000
    print(f"placed {name}")

# draw the main layers only
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.active_cellview().cell = top
view.clear_layers()
for (number, datatype), colour in SHOWN.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 1 if number in (64, 70, 71) else 0
    properties.transparent = False
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 900, 330)
print(f"wrote {target}")
