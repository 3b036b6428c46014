# Add EXTBlock to rppd cells

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)

# Magic streams rppd without EXTBlock (111/0), so copy each resistor
# cell's pSD (14/0) onto it, or DRC and LVS lose the resistors
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        count += 1

layout.write(path)
print(f"extblock: {count} rppd cells in {path}")
