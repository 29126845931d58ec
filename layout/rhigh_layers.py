# Magic writes rhigh without its nSD (7/0) and EXTBlock (111/0) layers, which
# the kit's decks need to see the device; both are copied here from the pSD
# over its body, so a tie ring inside the cell keeps only its own.
import os
import sys

import klayout.db as db

source, target = sys.argv[1:3]
if not os.path.isfile(source):
    sys.exit(f"{source}: no such layout")
layout = db.Layout()
try:
    layout.read(source)
except RuntimeError as error:
    sys.exit(f"{source}: unreadable layout: {error}")
if layout.top_cells() == []:
    sys.exit(f"{source}: no cell in the layout")

psd = layout.layer(14, 0)
gatpoly = layout.layer(5, 0)
nsd = layout.layer(7, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rhigh_"):
        body = db.Region(cell.shapes(psd)).interacting(db.Region(cell.shapes(gatpoly)))
        cell.shapes(nsd).insert(body)
        cell.shapes(extblock).insert(body)
layout.write(target)
