Trip point read against AMP at t = 0
=====================================

The trim bench's trip point (``trim::trip_point_mv``) was AMP at the fall of
RX_N minus AMP at the first sample of the ramp run, t = 0. Every stage deck
starts as READY is released from its held operating point, and AMP settles
by about a millivolt in the first microseconds after that; the ramp starts
only at 10 us. At tt mismatch sample 2 (code 19) AMP was 914.72 mV at
t = 0 and 913.32 mV at 10 us, so the trip point read 5.72 mV where it lay
7.12 mV above the rest that the comparator sees. Across the samples the
error of the rest (low) partly cancelled a second one (high, below), which
is why the worst trim error, 1.51 mV at sample 14 in the CI run of commit
37ac036, looked like a near miss rather than a wrong reading.

The second error is the ramp's speed. With 25 mV over 100 us (0.25 mV/us)
the comparator, slow at small overdrive, falls late: at tt seed 5, code 17,
the same run with the ramp over 100, 200 and 400 us read 8.32, 8.13 and
8.01 mV (scratch copies of the sample's ramp deck, schematic).

Fix: the rest is AMP at 10 us, after the release has settled, and RX_N must
be high where the ramp starts. The trimmed trip point comes from 0 to 12 mV
over 200 us (0.06 mV/us), which covers the target with room. The untrimmed
one can lie below rest (seed 8 needs code 9, so at code 14 its trip point is
near rest), so its ramp steps 12 mV down at 10 us, settles, and rises to
24 mV at 0.25 mV/us. tcltest cases ``trip-4`` to ``trip-8`` in
``trim/tests/trim.test`` cover the rest, the ramp's start and a trip point
below rest.

Recomputed from the ramp waves of a 20-sample run with the old 100 us ramp
(tt, schematic), the worst error became 1.32 mV (seeds 5 and 16) and the one
at seed 14 0.03 mV. With the slower ramp, ``signoff sim
signoff/dogwatch.toml trim --corner tt --samples 20`` at commit 627fe28
gave a worst error of 1.01 mV (seed 5), errors of 0.0006 to 1.01 mV, and
3.96 mV sigma before trim (schematic).
