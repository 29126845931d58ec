Hold-switch charge on the READY edge
====================================

When READY rises, the hold switches in dw_feedback release their channel
charge into INN and INP. The shift it leaves at AMP decays only through the
pseudo-resistors, over seconds, so it stays in the trip point after trim.
With READY from the first cut of dw_reference, AMP ended 0.29 to 0.55 mV off
the same stage with READY held low. The cause is the speed of the edge, not
the size of the switches. READY crept up for about 3 us and then rose in
about 250 ns. On an edge of that length the charge on the INP side escapes
into VREF through the closing switch, while the INN side is held by the
loop, so the two sides keep unequal charge. A stage run with ramps on READY
gave a shift under 0.04 mV at tt for an edge of 1 ns, 0.9 mV for 100 ns,
2.4 mV for 1 us, and again under 0.01 mV for 20 us and more.

A slow edge was ruled out, because every chain bench and the burst start
within 20 us of READY. dw_reference now buffers READY through two more
inverters, which give an edge of about 2 ns. In a stage run at tt that
gave 0.051 mV. For a while the start-up feedback (XMRE) took the first
inverter's output, since READY's fast edge on its gate kicked RN back and
made READY glitch; that left the start-up latch free in the benches'
operating point (see the note on holding READY), and once the buffer's last
stage ran from the filtered VBF below, XMRE went back to READY with no
glitch (READY stays above 2.46 V after it rises at tt, 1.94 V at
slow_cold, in the powerup bench).

In the whole chain the edge did more. The switches' wells sit on AMP and
VREF, and READY's 2.8 V step through their gate-to-well capacitance kicked
AMP by about 70 mV, INN by 30 mV, DETP minus DETN by -23 mV and VREF by
2 mV for some tens of nanoseconds. The detector's followers and VREF
recover from that unevenly, and the powerup bench at trim code 14
(``powerup_trimmed``, AMP minus VREF 20 us after READY against a second
chain held before READY) gave 0.117 mV at tt, 0.054 mV at slow_cold and
0.174 mV at fast_hot, over the 0.15 mV of the row.

Attempts
--------

Each was run on scratch copies of the ``powerup_trimmed`` deck with the
cells changed, on the schematic; the ripple figure is the peak of AMP above
rest after one 25 mV rising edge of VBAT in a stage deck (dw_reference,
dw_feedback, dw_ota, dw_comparator).

============================================================  ======  =========  ========  ======
Hold switches                                                 tt      slow_cold  fast_hot  ripple
============================================================  ======  =========  ========  ======
pMOS 0.3/1 um pairs, wells on AMP and VREF (first merge)      0.117   0.054      0.174     4.3
nMOS pairs on the inverted READY, inner pair first, dummies   7.35               8.02      2.4
pMOS, wells on INN and INP (inner) and the middle nodes       0.105              0.138     2.6
pMOS dummies on the inverted READY, wells on AMP and VREF     1.52
the same dummies with their wells on VREF                     0.100              0.197
pMOS 0.3/0.45 um pairs                                        0.169              0.292
pMOS 0.6/1 um pairs                                           0.318              0.563
pMOS 0.3/2 um pairs                                           0.065   0.052      0.099     6.2
pMOS 0.3/3 um pairs                                           0.045              0.071
pMOS 0.3/4 um pairs                                           0.029              0.046     9.4
0.3/2 um, READY from VBAT through 2 Mohm into 1 pF            0.079   0.065      0.118     2.1
0.3/3 um, the same filter                                     0.060   0.121      0.098
0.3/4 um, the same filter                                     0.050   0.203      0.080     2.0
0.3/2 um, READY from VBAT through 2 Mohm into 2 pF            0.075   0.059      0.110
one 0.3/2 um switch a side, the same filter                   0.069              0.141
============================================================  ======  =========  ========  ======

The nMOS switches with sequenced gates failed because the inverted READY
fell slowly below 1 V, so the outer pair opened first. The wells on INN and
INP met the row but left INN and INP 11 to 13 mV up: a 2 s stage run showed
AMP wandering 4.8 mV at tt and 3.9 mV at fast_hot as the two
pseudo-resistors, turned opposite ways, returned that charge at different
rates, against 0.5 and 0.8 mV for the first merge. The dummies cut that
common charge to about 0.4 mV but not the shift in the chain.

Longer switches cut the shift, but the same gate-to-well capacitance carries
VBAT ripple from READY into AMP, which sits at VBAT. The last inverter of
READY's buffer now runs from VBF, VBAT through 2 Mohm into 2 pF: the edge
comes from the reservoir, while a ripple edge reaches READY only through the
4 us filter. 3 and 4 um conducted too weakly at slow_cold during the hold.
The 2 um pairs then made the operating point of the trim trials fail (see
the note on the trim operating point), and each side now has one 0.3/2 um
switch, which meets the row with less margin at fast_hot.

The balance of the two input nodes and the load on AMP that followed are in
the note on unequal capacitance on the stage's inputs.
