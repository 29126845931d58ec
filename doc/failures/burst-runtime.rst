Run time of the burst transient
===============================

The whole chain under a 403 MHz carrier at 0.25 ns steps with reltol 1e-4
needed about 2.3 minutes of one core for each microsecond of carrier. That
puts the burst bench near 25 minutes, against a budget of 8. Device
evaluation is three quarters of the time, and most of it is spent in
dw_threshold and dw_comparator. KLU looked nine times faster only because
its operating point failed. Pivot and gmin options changed nothing.

The burst deck now lets the truncation error set the step (tstep 5 ns), so
it is fine only under the carrier. It also runs at reltol 1e-3, which
roughly halves the time. A detector-only run shows that a step left to
truncation error moves the detector output by about 3%.

In CI the burst bench then took about 15 minutes at each corner, including
the trim search. That is still over the budget of 8 minutes and is listed
as open.

After the repairs of the hold switches, READY and dw_ota, the CI run of
commit 4f6def3 took 268 s at tt, 314 s at slow_cold and 257 s at fast_hot for
the burst bench, trim included: the spans of its run folders, with the
other benches sharing 8 cores. That is within the budget of 8 minutes, and
the row is off the pending list. The trim search now ends at code 16 in at
most six trials at every corner, and the whole CI took 376 s. The run
folders, not a note in the log, give the time: ``.ci/run`` prints only the
sign-off's total.
