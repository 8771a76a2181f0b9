import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]
width, height = (int(value) for value in sys.argv[4:6]) if len(sys.argv) > 4 else (900, 1000)

# NAME THE CELLS
# Each instance of the top cell gets its outline and name on a layer of its own. The names
# stand above the outlines, but the largest cell's below, where the others cannot cover it.
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
names = layout.layer(db.LayerInfo(1000, 0, "cells"))
unit = layout.dbu
instances = sorted(top.each_inst(), key=lambda instance: instance.bbox().area())
for instance in instances:
    box = instance.bbox()
    top.shapes(names).insert(db.Path([box.p1, db.Point(box.left, box.top), box.p2, db.Point(box.right, box.bottom),
                                      box.p1], int(0.4 / unit)))
    y = box.bottom - int(7 / unit) if instance == instances[-1] else box.top + int(1 / unit)
    top.shapes(names).insert(db.Text(instance.cell.name, db.Trans(db.Point(box.left, y))))

with tempfile.TemporaryDirectory() as folder:
    named = str(Path(folder) / "named.gds")
    layout.write(named)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "5")
    view.load_layout(named, True)
    view.load_layer_props(lyp)
    frame = lay.LayerPropertiesNode()
    frame.source = "1000/0@1"
    frame.frame_color = 0x000000
    frame.fill_color = 0x000000
    frame.dither_pattern = 1
    frame.width = 2
    view.insert_layer(view.end_layers(), frame)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
