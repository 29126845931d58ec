A run that fell back and then stopped was never tried from another start
========================================================================

In the CI run of commit 6ef2b90 the model bench at slow_cold failed: its
stage deck (stage, threshold and comparator at trim code 15) fell back to a
transient operating point from its first start, as it had on the circuit
before, and that run's third transient then stopped on "timestep too
small" at node bn, 127 us into a rest run with a 20 us maximum step. The
fallen-back state had RT near 0 V and VREF at 0.22 V, far from any rest.
``bench::run_deck`` raised the stop as an error before ``bench::ngspice``
looked for the fallback, so the deck's other Newton starts were never tried
and the bench ended there. On the circuit before commit 16cd3ab the same
fallen-back run ran through (scratch run of the same deck), and a later
start then converged in CI.

Fix: ``bench::ngspice`` reads each run's log for the fallback first. A run
that fell back is void whatever followed, so it is run again from the next
start even when it also stopped; a run that stopped without falling back
still fails at once, and a deck that falls back from every start fails and
says whether its last run stopped. Three tcltest cases in
``bench/tests/lib.test`` drive it with a stand-in ngspice.
