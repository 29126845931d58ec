Crossings
=========

The corners of CI pair slow transistors with the cold end, the low supply and
slow passives, and fast transistors with the hot end, the high supply and fast
passives. The crossings below take the other combinations that the
specification's ranges allow. Each block's shortest bench runs once at each
of them on the schematic, outside CI. ``make crossings`` runs them through
``bench/crossings.tcl``, which also writes this page, and fails when a run
fails or its console cannot be read. A missed row is reported here and does
not fail the target.

Passives bcs are the kit's low resistance and low capacitance, wcs the high
ones. The HBT corner follows the transistors. VDDL is the logic rail of the
transistor corner. The trim search inside the burst and ripple benches runs at
27 C and 2.8 V at every crossing, as it does in CI.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``burst_tt``
     - met: 0 bits (at most 0)
     - met: 0 bits (at most 0)
     - met: 0 bits (at most 0)
     - met: 0 bits (at most 0)
   * - ``burst``
     - met: 0 bits (at most 0)
     - met: 0 bits (at most 0)
     - met: 0 bits (at most 0)
     - met: 0 bits (at most 0)
   * - ``ripple``
     - met: 0 edges (at most 0)
     - met: 0 edges (at most 0)
     - met: 0 edges (at most 0)
     - met: 0 edges (at most 0)
   * - ``settling``
     - met: 1.83794 us (at most 5)
     - met: 4.19163 us (at most 5)
     - met: 2.12719 us (at most 5)
     - met: 3.60891 us (at most 5)
   * - ``phase_margin``
     - met: 92.34607 deg (at least 60)
     - met: 98.01857 deg (at least 60)
     - met: 93.92304 deg (at least 60)
     - met: 96.47883 deg (at least 60)
   * - ``startup``
     - met: 21.15266 us (at most 50)
     - met: 18.31931 us (at most 50)
     - met: 26.15847 us (at most 50)
     - met: 19.04374 us (at most 50)
   * - ``input_resistance``
     - met: 226.1441 kohm (at least 50)
     - met: 405.2252 kohm (at least 50)
     - met: 263.8897 kohm (at least 50)
     - met: 346.3813 kohm (at least 50)
   * - ``gate_ratio``
     - met: 0.9332406 (at least 0.9)
     - met: 0.9496595 (at least 0.9)
     - met: 0.9362219 (at least 0.9)
     - met: 0.947252 (at least 0.9)
   * - ``threshold_step``
     - met: 1.578 mV (at most 2)
     - met: 1.6617 mV (at most 2)
     - met: 1.751 mV (at most 2)
     - met: 1.4583 mV (at most 2)
   * - ``amp_offset``
     - met: 1.524216 mV (at most 10)
     - met: 0.7813564 mV (at most 10)
     - met: 1.26845 mV (at most 10)
     - met: 0.9462246 mV (at most 10)
   * - ``ripple_margin``
     - met: 4.30861 mV (at least 2)
     - met: 3.887484 mV (at least 2)
     - met: 4.193065 mV (at least 2)
     - met: 5.085846 mV (at least 2)
   * - ``ripple_double``
     - met: 0 edges (at most 0)
     - met: 0 edges (at most 0)
     - met: 0 edges (at most 0)
     - met: 0 edges (at most 0)

Every row of these benches was met at every crossing.

Runs
----

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Command
     - Commit
     - Date
     - Minutes
   * - fast_low_supply
     - ff, 70 C, 2.0 V, VDDL 1.32 V, passives bcs
     - ``signoff sim signoff/dogwatch.toml startup input settle loop threshold ripple burst --corner fast_hot --at vdd=2.0 --samples 0 -j 4 --out build/crossings/fast_low_supply``
     - 3356699
     - 2026-12-25 09:36 UTC
     - 6.5
   * - slow_high_supply
     - ss, 0 C, 2.8 V, VDDL 1.08 V, passives wcs
     - ``signoff sim signoff/dogwatch.toml startup input settle loop threshold ripple burst --corner slow_cold --at vdd=2.8 --samples 0 -j 4 --out build/crossings/slow_high_supply``
     - 3356699
     - 2026-12-25 09:43 UTC
     - 7.9
   * - slow_fast_passives
     - ss, 0 C, 2.0 V, VDDL 1.08 V, passives bcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst --corner slow_cold_rc_fast --samples 0 -j 4 --out build/crossings/slow_fast_passives``
     - 3356699
     - 2026-12-25 09:51 UTC
     - 7.9
   * - fast_slow_passives
     - ff, 70 C, 2.8 V, VDDL 1.32 V, passives wcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst --corner fast_hot_rc_slow --samples 0 -j 4 --out build/crossings/fast_slow_passives``
     - 3356699
     - 2026-12-25 09:59 UTC
     - 6.6

Figures
-------

Every figure that the benches printed, by bench. A bench that failed prints
none, and a figure that a bench prints only under some conditions (such as
``ready_us`` once READY is up within the run) is marked as not printed.

startup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``iref_end``
     - 9.1995e-08
     - 3.3292e-08
     - 6.1441e-08
     - 4.9688e-08
   * - ``iref_na``
     - 91.995
     - 33.292
     - 61.441
     - 49.688
   * - ``settle_time``
     - 2.1153e-05
     - 1.8319e-05
     - 2.6158e-05
     - 1.9044e-05
   * - ``settle_us``
     - 21.153
     - 18.319
     - 26.158
     - 19.044
   * - ``vbat_end``
     - 2
     - 2.8
     - 2
     - 2.8
   * - ``ready_end``
     - 2
     - 1.6142e-12
     - 1.9841
     - -2.4298e-08
   * - ``ready_time``
     - 6.0368e-05
     - not printed
     - 9.6271e-05
     - not printed
   * - ``ready_us``
     - 60.368
     - not printed
     - 96.271
     - not printed
   * - ``ready_ramp_v``
     - 0.031811
     - 0.044168
     - 0.055664
     - 0.026344

input
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``input_kohm``
     - 226.14
     - 405.23
     - 263.89
     - 346.38
   * - ``input_ff``
     - 17.823
     - 16.393
     - 17.021
     - 17.182
   * - ``gate_ratio``
     - 0.93324
     - 0.94966
     - 0.93622
     - 0.94725

settle
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``rest``
     - -0.0015242
     - -0.00078136
     - -0.0012684
     - -0.00094622
   * - ``high``
     - 0.1966
     - 0.19758
     - 0.19674
     - 0.1975
   * - ``low``
     - -0.0015585
     - -0.00078196
     - -0.0012735
     - -0.00097624
   * - ``exit_up``
     - 4.1823e-05
     - 4.4158e-05
     - 4.2108e-05
     - 4.3582e-05
   * - ``exit_down``
     - 6.1838e-05
     - 6.4192e-05
     - 6.2127e-05
     - 6.3609e-05
   * - ``settling_us``
     - 1.8379
     - 4.1916
     - 2.1272
     - 3.6089
   * - ``amp_offset_mv``
     - 1.5242
     - 0.78136
     - 1.2685
     - 0.94622
   * - ``amp_step_mv``
     - 198.12
     - 198.36
     - 198.01
     - 198.45

loop
~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``settled_ready_v``
     - 2
     - 2.7832
     - 1.9999
     - 2.7921
   * - ``op_shift_mv``
     - 0.50248
     - 0.2889
     - 0.44514
     - 0.31989
   * - ``op_ready_v``
     - 2
     - 2.8
     - 2
     - 2.8
   * - ``unity``
     - 4.8782e+05
     - 2.3488e+05
     - 4.3305e+05
     - 2.6594e+05
   * - ``phase_deg``
     - -87.654
     - -81.981
     - -86.077
     - -83.521
   * - ``phase_margin_deg``
     - 92.346
     - 98.019
     - 93.923
     - 96.479
   * - ``unity_gain_khz``
     - 487.82
     - 234.88
     - 433.05
     - 265.94

threshold
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``vth_end``
     - 0.86829..0.91689
     - 0.91296..0.96415
     - 0.96614..1.0202
     - 0.79943..0.84421
   * - ``vref_end``
     - 0.88691
     - 0.93258..0.93258
     - 0.98697
     - 0.81651..0.81651
   * - ``vth_early``
     - 0.86829..0.91689
     - 0.91296..0.96415
     - 0.96614..1.0202
     - 0.79943..0.84421
   * - ``vref_early``
     - 0.88691
     - 0.93258..0.93258
     - 0.98697
     - 0.81651..0.81651
   * - ``step_max_mv``
     - 1.578
     - 1.6617
     - 1.751
     - 1.4583
   * - ``step_min_mv``
     - 1.5512
     - 1.6352
     - 1.7354
     - 1.4228
   * - ``trip_at_code0_mv``
     - 29.981
     - 31.571
     - 33.257
     - 27.701
   * - ``trip_at_code31_mv``
     - -18.615
     - -19.625
     - -20.825
     - -17.075
   * - ``vref_v``
     - 0.88691
     - 0.93258
     - 0.98697
     - 0.81651
   * - ``window_drift_uv``
     - 0.1
     - 0.2
     - 0
     - 0.8

ripple
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``trim_code``
     - 16
     - 16
     - 16
     - 15
   * - ``amp_pp_mv``
     - 4.6082
     - 3.8201
     - 4.6389
     - 3.5744
   * - ``vth_pp_mv``
     - 4.1427
     - 2.9544
     - 3.9338
     - 3.0954
   * - ``amp_spike_mv``
     - 2.7742
     - 2.6215
     - 2.8544
     - 2.5708
   * - ``margin_mv``
     - 4.3086
     - 3.8875
     - 4.1931
     - 5.0858
   * - ``comparator_toggles``
     - 0
     - 0
     - 0
     - 0
   * - ``margin_double_mv``
     - 2.2561
     - 2.0243
     - 1.9225
     - 3.3366
   * - ``toggles_double``
     - 0
     - 0
     - 0
     - 0

burst
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``trim_code``
     - 16
     - 16
     - 16
     - 15
   * - ``decided_bits``
     - 2
     - 2
     - 2
     - 2
   * - ``rfin_mv``
     - 22.765
     - 23.153
     - 22.946
     - 22.994
   * - ``det_mv``
     - 2.9767
     - 3.6313
     - 3.5206
     - 3.0002
   * - ``amp_mv``
     - 18.806
     - 27.856
     - 24.614
     - 21.425
   * - ``bit_errors``
     - 0
     - 0
     - 0
     - 0
