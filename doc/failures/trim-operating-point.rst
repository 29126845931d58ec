Operating point of the held stage in the trim trials
====================================================

After the hold switches became 0.3/2 um pairs, the trim trials (the stage
deck with READY and every latch held, ``trim/sim.tcl``) fell back to a
transient operating point at some codes, and every bench with a trim
search failed there: the ripple bench at tt (codes 8 and 15) and at
slow_cold (codes 14 and 15), and the overload chain at slow_cold. Which
code failed moved with almost any change of a device, and a single nodeset
fixed some codes and broke others.

The held stage closes the amplifier's high-gain loop through the hold
switches, which are only weakly on (about 0.9 V of gate drive at 2 um), and
through the pseudo-resistors. From Newton's all-zero start, gmin and source
stepping fail on it now and then. Scratch copies of the ripple bench's trial
deck at all 32 codes at tt, slow_cold and fast_hot, each run only through
its operating point, gave these fallbacks (schematic):

=======================================================  =========
Start                                                    Fallbacks
=======================================================  =========
no nodeset                                               11 of 96
reference running, timer expired (BP, BN, VREF, RT)      9 of 96
the stage's nodes at VREF's level                        10 of 96
both                                                     9 of 96
=======================================================  =========

No code fell back from all of the first, second and fourth. A nodeset is
only Newton's first guess, and the operating point that converges from it
is the circuit's own, so ``bench::ngspice`` now runs a deck that fell back
again from each start that ``bench::held_latches`` writes as a ``*@start``
comment, keeps each fallen-back log as ``DECK.fallbackN.log``, and still
fails the run if every start falls back.

Two causes of the same symptom were fixed in the circuit on the way:
dw_reference's start-up latch was left free in the operating point (XMRE
took R1; see the note on holding READY), and a timer leaker that gave RT a
second rest at fast_hot (see the design review, F3).
