The threshold bench stopped on its time step at one crossing
=============================================================

At the crossing ff, 70 C, 2.8 V with passives wcs (``make crossings``,
fast_slow_passives), the threshold bench stopped at 32.003 us, the edge
from code 1 to code 2, on "timestep too small" with trouble at node bn.
It did so on the circuit of commit 16cd3ab, whose only change in the deck's
blocks was the gate of RT's leaker XMRL moved from VSS to SU; SU and every
node of the timer sat still until the edge. Scratch runs of the same deck
showed it to be the step control, not the circuit: run to 40 us instead of
512 us, the circuit before that change stopped at the same edge and the one
after it did not; over the whole 512 us the circuit before the change ran
through with the step left free, and the one after it with the step held to
50 ns.

Fix: the bench's transient takes a maximum step of 50 ns. At tt, slow_cold
and fast_hot its figures are unchanged to the printed digit (largest step
1.6112, 1.645 and 1.5966 mV, ``signoff sim signoff/dogwatch.toml
threshold``), and at the crossing it gave 1.4582 mV, the figure of the
circuit before the change with the step left free.
