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

Fix: the rest is AMP at the last sample at or before the ramp's start, and
RX_N must be high there; the trimmed trip point comes from a 12 mV ramp over
200 us (0.06 mV/us), which covers the target with room; the untrimmed one,
which may lie far from the target, keeps 25 mV over 100 us. tcltest cases
``trip-4`` to ``trip-6`` in ``trim/tests/trim.test`` cover the rest and the
ramp's start. Recomputed from the ramp waves of a 20-sample run at tt with
the old 100 us ramp, the worst error became 1.32 mV (seeds 5 and 16), the
one at seed 14 0.03 mV.
