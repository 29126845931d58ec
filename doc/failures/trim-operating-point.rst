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

No code fell back from all of the first, second and fourth, so
``bench::ngspice`` now runs a deck that fell back again from each start that
``bench::held_latches`` writes as a ``*@start`` comment (a nodeset is only
Newton's first guess, so what converges is the circuit's own operating
point), keeps each fallen-back log as ``DECK.fallbackN.log``, and still fails
the run if every start falls back. That was not enough with mismatch: the
trim bench at tt (``signoff sim signoff/dogwatch.toml trim --corner tt``, 20
samples) failed 8 samples from every start.

The same sweep, op only, on the cells of the last commit before the repairs
gave no fallback in 64 runs (every code at tt and slow_cold). Taking the
repairs in one at a time showed the cause: dw_ota's and dw_reference's gave
none, dw_feedback's gave 5 of 64, and of its two changes the turned INP
pseudo-resistor gave none and the hold switches in series pairs gave the
fallbacks, with their middle node floating between two weakly-on devices.
With one 0.3/2 um switch a side the sweep gave no fallback in 64 runs, and
the first trim trial of each of the 20 mismatch samples none in 20, from the
all-zero start. The single 2 um switch still meets the overload row (0.97 mV
at fast_hot, scratch copy of the overload deck) and the hold-shift row
(0.069 mV at tt, 0.141 mV at fast_hot, scratch copies of the powerup deck at
trim code 14). The extra starts stay as a second chance.

Two causes of the same symptom were fixed in the circuit on the way:
dw_reference's start-up latch was left free in the operating point (XMRE
took R1; see the note on holding READY), and a timer leaker that gave RT a
second rest at fast_hot (see the design review, F3).
