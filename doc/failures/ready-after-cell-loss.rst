READY came early after a short loss of the cell
===============================================

A power-up from 0 V that followed a short loss of the cell left the stage
tens of millivolts from VREF, where the high-pass holds it for seconds:
deaf, or stuck at carrier. Every power-up bench had started with every node
at 0 V, so none saw the charge that a loss leaves behind.

Runs of ``signoff sim signoff/powerup.toml powerup_loss --corner CORNER
--at toff=T`` (bench of commit f82c5de: the cell at rest falls to 0 V in
1 us, stays there for T and ramps back in 10 us; TRIM 15, no RF), core
extracted, on the circuit of commit 751c9fb:

==========  =====  ==========================  ======================  =======
corner      off    READY after the cell is     AMP minus VREF 20 us    carrier
                   back                        after READY / 0.5 ms
                                               after the return
==========  =====  ==========================  ======================  =======
tt          10 us  rises with the cell         107.5 / 106.4 mV        yes
tt          1 ms   46 us, VREF 33 mV short     38.4 / 38.8 mV          yes
slow_cold   10 us  rises with the cell         34.8 / 7.4 mV           yes
slow_cold   1 ms   76 us, VREF 75 mV short     45.8 / 44.5 mV          no
fast_hot    10 us  rises with the cell         35.8 / 33.4 mV          no
fast_hot    1 ms   30 us, VREF 1 mV short      26.6 / 26.3 mV          yes
==========  =====  ==========================  ======================  =======

Cause
-----

READY's timer node RT keeps its charge through a loss. With the cell at
0 V, RT discharges only through the drain junction of XMV into the cell's
n-well, which stops conducting near a diode's drop: at tt RT stood at
0.57 V after 10 us at 0 V, near the threshold of XMRN, the timer's
decision device. After 10 us off RN never rose again and READY followed the
cell up; after 1 ms off the timer ran from part of the way up and READY
rose 30 to 76 us after the return instead of after the timer's whole run.

READY then opened the stage before the hold had settled. While READY holds
it, INN follows AMP through the 25 Mohm of the hold resistance into Cin, a
lag of about 10 us, and the amplifier and VREF were still settling from
the ramp; Cf keeps whatever lag there is when READY opens the switches.
The fast_hot run at 1 ms off shows that VREF alone is not the measure:
VREF was within 1 mV of its rest and AMP still ended 26 mV away.

Fix
---

XMRL, the off-state leaker on RT, takes its gate from the start-up leg's
node SU instead of VSS. SU is high while the core does not run (XMSL's
leakage holds it there) and rises through XCS with every cell ramp until
BN is up, when XMSD pulls it low. So every power-up empties RT, whatever
the loss left on it, and the timer runs its whole length from the core's
start, as from a fully discharged part. Once the core runs, SU sits at
0 V and XMRL is the same off device as before. A core that never starts
leaves SU high, so RT is now held at 0 V rather than by leakage alone.

The same runs with the fix, core extracted:

==========  =====  =========================  ======================  =======
corner      off    READY after the cell is    AMP minus VREF 20 us    carrier
                   back                       after READY / 0.5 ms
                                              after the return
==========  =====  =========================  ======================  =======
tt          10 us  106 us                     0.27 / 0.24 mV          no
tt          1 ms   108 us                     0.27 / 0.24 mV          no
slow_cold   10 us  182 us                     0.19 / 0.19 mV          no
slow_cold   1 ms   192 us                     0.19 / 0.19 mV          no
fast_hot    10 us  54 us                      0.43 / 0.43 mV          no
fast_hot    1 ms   55 us                      0.43 / 0.44 mV          no
==========  =====  =========================  ======================  =======

Further runs of the same bench, not rows of the configuration: 0 us off
(the cell falls in 1 us and ramps straight back) gave READY 100, 172 and
49 us after the return at tt, slow_cold and fast_hot, 100 us off 107, 187
and 54 us, and 10 ms off at tt 109 us; AMP ended within 0.44 mV of VREF
in each, with no carrier.

READY on the ramp back
----------------------

With the fix above, READY still first followed its buffer's reservoir VBF
while the cell ramped back after a loss, until SU had emptied RT and the
timer's chain pulled READY down: RT's leftover charge kept XMRN on, RN low
and READY's buffer passing VBF. On the 10 us ramp at tt after 10 us off
READY reached 0.78 V with the cell at 1.6 V, 6 us after the return began.
The hold then closed again for the timer's whole run, so no row of the
stage moved, but READY was not held low throughout.

Second fix: XMRQ, a 1u/1u NMOS from R1 to VSS with its gate on SU, holds
R1 low, and with it READY, while SU is high, that is while the core does
not run or the cell ramps before BN is up. It beats XMOP, R1's 1u/1u pull-
up; once the core runs SU sits at 0 V and XMRQ is off. The row
``loss_ready`` of ``signoff/powerup.toml`` came with it: READY's highest
level from the start of the ramp back to 20 us after the cell is back,
less the level that the loss left on it from VBF, at most 0.1 V.

``signoff sim signoff/powerup.toml powerup_loss`` at each corner and off
time, core extracted, before (commit b3b6480 with the new row) and after
the second fix:

==========  =====  ================  ===============
corner      off    before (mV)       after (mV)
==========  =====  ================  ===============
tt          10 us  517.7             35.5
tt          1 ms   28.2              28.4
slow_cold   10 us  525.3             21.4
slow_cold   1 ms   32.1              32.1
fast_hot    10 us  630.8             64.5
fast_hot    1 ms   22.2              21.6
==========  =====  ================  ===============

After 1 ms off RT has leaked below XMRN's threshold, so READY did not rise
before the second fix either. In the same runs the bench's other rows
moved by at most 0.011 mV, and READY's last rise came 0.1 to 1.3 us later.

XMRQ's addition also moved every figure over mismatch samples, because the
added device shifts the mismatch draws of the devices after it: the
untrimmed trip points of trim samples 1 to 5 read 14.33, 5.42, 7.35, 2.37
and 10.21 mV in the CI run of commit 8bcb296 and 6.36, 15.02, 16.99, 11.27
and 9.89 mV in that of 910a5c0, which XMRQ, off once the core runs, cannot
cause by itself. The samples of 910a5c0 are other parts: the worst trim
error went from 0.76 to 0.84 mV, the worst power-up rest at tt from 3.62
to 3.35 mV, and the power-up configuration's worst mismatch sample from
3.62 to 3.68 mV, each within its limit.

Left as it is
-------------

On a 1 ms ramp after 10 us off (scratch runs of the same deck with the
ramp lengthened, after the second fix) READY still follows the cell while
it is under about 1 V, up to 0.81 V at tt (cell 0.92 V), 0.96 V at
slow_cold (cell 1.06 V) and 0.56 V at fast_hot (cell 0.64 V), because SU
lags the cell and turns XMRQ on only near its threshold; before the second
fix READY had reached 1.31 V at tt. No part of the chain is biased at
those levels, the hold then closes again for the timer's whole run, and
READY's last rise came at the cell's 1.92 V at tt, 2.0 V at slow_cold and
1.72 V at fast_hot, as on a ramp from a fully discharged part. AMP stood
0.62, 0.19 and 0.78 mV from VREF 20 us later, with no carrier. The bench
takes READY's last rise as the one that opens the stage.
