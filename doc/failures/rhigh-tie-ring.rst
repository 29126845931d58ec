Guard ring of an rhigh resistor
===============================

Drawn with its own guard ring (``guard 1``), an rhigh resistor failed
rule Rhi.d (SalBlock to Cont, 0.20 um) about 130 times. Magic merges the
ring's pSD with the body's, and ``layout/rhigh_layers.py``, which adds the
nSD and EXTBlock that Magic leaves out of rhigh, copied all pSD of the
cell, so the ring contacts were taken for resistor contacts and the ring
itself got nSD, which would have been wrong on silicon too.

Every rhigh is now drawn with ``guard 0`` and substrate tie strips beside
it in the top cell, and the script copies only the pSD that touches the
resistor's poly.
