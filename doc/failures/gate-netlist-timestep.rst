Gate netlist on transistors stops at clock edges
================================================

The correlator's standard-cell netlist, simulated with the kit's SPICE on
transistors beside the analog chain, stopped with "timestep too small" at a
falling clock edge. The node was inside the correlator, and the edge at
which it stopped varied from run to run. It did so with the sparse solver,
with KLU alone, and with a clock fed through 1 kohm.

KLU with trapezoidal integration completed one run, but in CI, once the
latches were held for the operating point, it stopped at the comparator's
output node at a falling clock edge. KLU, trapezoidal integration and a gmin
of 1e-11 complete the run and give the same 2.22 uA at tt as the earlier
clean run. The root cause was not found.

With the single hold switches the current bench stopped again, at 12.8 us
on node xcorr.1 (an inverter's output in the correlator, steady at 1.2 V
while the clock fell). Copies of the bench's deck at tt, each changing one
option (schematic): rshunt 1e12 stopped at 1.0 us on xa.ready, trtol 1 at
12.2 us, xmu 0.3 at 0.9 us, gear with maxord 2 at 13.4 us, gear with reltol
1e-3 at 3.4 us, and trapezoidal integration with reltol 1e-3 ran through.
The bench now runs with that reltol. It gave 2.20 uA from the cell and
0.52 uA from VDDL averaged over 14 to 18 us, and 2.18 and 0.50 uA over 26 to
30 us, with READY still 1% short of VBAT at 18 us. The bench now runs for
30 us and averages over the last 4 us.
