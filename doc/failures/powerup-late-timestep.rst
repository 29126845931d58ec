Time step at VDDL's threshold in the late power-up
==================================================

Once the L-match was retuned on the extracted input, the powerup_late
bench stopped at tt with "timestep too small" at 235.5 us, trouble at BN,
where VDDL crosses the correlator's input threshold and every code input of
the d_cosim bridge switches at once. The same circuit ran through with the
previous L-match, and also with reltol 2e-4, trapezoidal integration, a
10 Tohm shunt on every node or an abstol of 0.1 pA, all with the same
figures (READY at 112.1 us, no false wake, no carrier seen).

The deck now sets abstol to 0.1 pA, which tightens the solution rather
than loosening it, and runs through at all three corners.
