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
tolerance. ``bench/gmin.inc`` first set ``chgtol=1e-16`` beside gmin, which
sets the tolerance below the charge that matters on the input nodes instead
of lowering the order of integration everywhere.

With the hold resistance in dw_feedback, the model bench's stage deck at
slow_cold then stopped at 1e-16 too, in INP's area diode at 123 us of one
of its 2 ms runs with a 20 us maximum step. The same deck ran at 1e-17 C, at
gmin 1e-14 S and with maxord 1; a 5 us maximum step stopped it at 165 us and
10 us ran. ``bench/gmin.inc`` now sets ``chgtol=1e-17``.

The tighter tolerance also tightens the step under the burst bench's
carrier, and its run at tt took 21 minutes against 16 at ngspice's own
tolerance, with RFIN at 23.5 against 22.4 mV (less of the damping in the
failure note on gear damping the L-match). The burst bench starts from a
held operating point, where the junctions never stopped a run, and keeps
ngspice's own tolerance.
