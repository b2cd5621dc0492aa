import sys
import klayout.db as db

# Magic writes poly resistors without EXTBlock, and rhigh without nSD; both cover the poly 0.18 um wide
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    body = db.Region(cell.shapes(poly)).merged().sized(grow)
    cell.shapes(extblock).insert(body)
    if kind == "rhigh":
        cell.shapes(nsd).insert(body)
layout.write(path)
