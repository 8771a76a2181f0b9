import sys

import klayout.db as db

# DNWELL 64/18 and NWELL 64/20: a p-well is the deep n-well where no n-well is drawn
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/mt_core.gds"
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()


def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))


wells = (region(64, 18) - region(64, 20)).merged()
unit = layout.dbu
print("area_um2 perimeter_um x0 y0 x1 y1")
for well in sorted(wells.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
    box = well.bbox()
    print(
        f"{well.area() * unit**2:.3f} {well.perimeter() * unit:.2f} "
        f"{box.left * unit:.2f} {box.bottom * unit:.2f} {box.right * unit:.2f} {box.top * unit:.2f}"
    )
