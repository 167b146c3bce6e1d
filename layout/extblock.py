# Magic writes rppd without EXTBlock (111/0), which the kit needs to see a resistor:
# add one over each rppd body and its heads, 0.18 um beyond the poly
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
polyres = layout.layer(128, 0)
extblock = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
    if body.is_empty():
        sys.exit(f"{cell.name}: no resistor poly")
    cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
layout.write(sys.argv[1])
