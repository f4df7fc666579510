"""Add the EXTBlock marker that Magic leaves off its rppd cells."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
resistor = layout.layer(128, 0)
salicide_block = layout.layer(28, 0)
marker = layout.layer(111, 0)

# cover each poly resistor, its heads and its salicide block, as the kit's rppd cell does
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(resistor))
    cover = db.Region(body.bbox()).sized(180) + db.Region(cell.shapes(salicide_block))
    cell.shapes(marker).insert(cover.merged())
    count += 1

layout.write(path)
print(f"extblock: marked {count} rppd cells in {path}")
