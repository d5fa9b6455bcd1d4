import sys

import pya

# Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0),
# so the kit's decks see no resistor. Both are drawn here over the body (GatPoly
# 5/0 with the resistor mark 128/0), grown by 0.18 um, in each resistor cell.
# Gaps under 0.32 um between segments are closed to meet EXTB.b.
path = sys.argv[1]
layout = pya.Layout()
layout.read(path)
grow = int(round(0.18 / layout.dbu))
close = int(round(0.16 / layout.dbu))
gatpoly = layout.layer(5, 0)
mark = layout.layer(128, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = (pya.Region(cell.shapes(gatpoly)) + pya.Region(cell.shapes(mark))).merged().sized(grow)
    body = body.sized(close).sized(-close)
    cell.shapes(extblock).insert(body)
    if kind == "rhigh":
        cell.shapes(nsd).insert(body)

layout.write(path)
