"""Add the EXTBlock that Magic leaves out of IHP rppd cells."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(path)
