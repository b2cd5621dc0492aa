import sys
import klayout.db as db

# Magic writes rhigh and rppd without EXTBlock, and rhigh without nSD. The kit's cells
# draw both over the contact heads grown by 0.18 um and over the body's SalBlock.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
salblock = layout.layer(28, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
found = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rhigh", "rppd"):
        continue
    found += 1
    cover = db.Region(cell.shapes(poly)).sized(grow) + db.Region(cell.shapes(salblock))
    cover.merge()
    for layer in ([extblock, nsd] if kind == "rhigh" else [extblock]):
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(cover)
if not found:
    sys.exit(f"{path}: no rhigh or rppd cell")
layout.write(path)
