Bent rhigh resistors
====================

The detector's gate resistors (96 um) and the OTA's zero resistor
(112.6 um) are too long to draw straight. The generator's ``snake 1``
option is broken in this kit and Magic: it drew the strips at half scale
(0.25 um wide, 11.5 um long for l = 23.25 and nx = 4), and in the OTA it
stopped on "Empty stack" from one popbox too many, leaving no bounding box
and undersized end contacts.

Both resistors are now straight strips of equal length in series, joined
by Metal1: nine strips of 10.67 um in the detector and one ``nx 8`` call of
14.08 um strips in the OTA. Netgen merges them in series and adds the
lengths, so LVS compares 96.03 and 112.64 um with the schematic. The
strips of the detector sit at a 0.84 um pitch. At 1.0 um the EXTBlock that
``layout/rhigh_layers.py`` copies from each strip's pSD left gaps of
0.14 um, under the 0.31 um of rule EXTB.b, while at 0.84 um the blocks
overlap and merge.
