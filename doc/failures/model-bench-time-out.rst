The model bench overran its time-out at slow_cold in CI
=======================================================

In the CI run of commit 225b9c8 the model bench at slow_cold had not
finished after its 25 minutes, so the rows wake_code, model_agreement and
sensitivity had no value there, and the planted fault on the replica
capacitor, which wake_code must catch, was refused because that row failed
without it too; the sign-off failed. In a CI run of the same commit made
before the submission, in a fresh clone, the same command had taken
1236 s (82% of the time-out), and the faulty copy's run at slow_cold
1484 s (99%): the bench ran its decks one after another,
and the transistor run of one bit under the 403 MHz carrier alone takes
about 600 s of one core at slow_cold. Every deck that fell back to a
transient operating point and was run again from another start (one or two
at slow_cold, three in the faulty copy) added 1 to 3 minutes more.

Fix: the bench runs its decks side by side. The detector sweep, the bit's
run and the noise estimate need no trim code and start at once, each in a
process of its own (``bench/deck.tcl`` runs one deck through
``bench::ngspice``); the trim search runs beside them, then the stage and
supply decks at its code side by side. ``bench::finish`` waits for every
run, even after one has failed, and names each that failed. On an idle
machine the bench then took 646 s at slow_cold (``signoff sim`` of the model
bench at slow_cold on the commit of this note), with the same figures to the
printed digit: 0 trials in error, 0.184 dB, -51 dBm, 33.22 dB supply
rejection.

In CI the bench shares 8 cores with about ten other runs, so the bit's run
is its critical path at a fraction of a core. The bench's time-out is now 40
minutes, a hang guard with room for that sharing; no limit or row moved.
Four tcltest cases in ``bench/tests/lib.test`` cover the side-by-side runs.

In the CI runs after the fix (run folders' file times, every configuration
SIGNOFF PASS):

==================  ===============  ==================  ================
CI run of commit    model bench (s)  replica fault's     faults part (s)
                    tt / slow_cold   model bench (s)
                    / fast_hot       tt / slow_cold /
                                     fast_hot
==================  ===============  ==================  ================
225b9c8 (before)    840 / 1236 /     757 / 1484 / 1114   1875
                    798
8bcb296             1139 / 1186 /    599 / 685 / 576     1182
                    1027
910a5c0             940 / 991 / 813  656 / 758 / 625     1287
==================  ===============  ==================  ================

In the run of 8bcb296, scratch runs of the power-up bench shared the
machine. In the run of 910a5c0 most
other commands also ran about a third slower than in that of 225b9c8, the
burst bench at slow_cold 2381 s against 1752 s and the release bench 382 s
against 230 s, so the burst and release benches' time-outs were raised to
75 and 20 minutes, as hang guards too.
