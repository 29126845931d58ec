Charge tolerance at the junction diodes
=======================================

Scratch runs of the stage with the hold resistance (failure note on the
hold mode's stability), on the schematic, stopped on "timestep too small"
inside the junction diodes of ``cells/dw_junctions.spice``: a 1 ms supply
ramp at tt at 545 us, in the area diode of INP's junction, and the overload
bench at slow_cold at 31.8 us, in its corner diode. Neither stop moved with
gmin.

The runs kept ngspice's charge tolerance of 10 fC, which the step control
takes as the floor of every capacitor's truncation error. A junction on INP
holds attocoulombs, and 1 fC on INP or INN moves AMP by about 26 mV, so at
10 fC the step control did not see the diodes at all, and Newton then
failed in them at a step that was far too long for their charge.

The same two decks with each candidate setting:

=====================  ======================  =========================
setting                1 ms ramp at tt         overload at slow_cold
=====================  ======================  =========================
none                   stopped at 545 us       stopped at 31.8 us
itl4 = 200             stopped at 545 us       not run
itl4 = 500             stopped at 545 us       not run
maxord = 1             ran                     ran, 0.047 mV
chgtol = 1e-16         ran                     ran, 0.024 mV, 2.43 s
=====================  ======================  =========================

The overload run took 2.24 s to its stop and 2.43 s with the tighter
tolerance. ``bench/gmin.inc`` now sets ``chgtol=1e-16`` beside gmin, which
sets the tolerance below the charge that matters on the input nodes instead
of lowering the order of integration everywhere.
