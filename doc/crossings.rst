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
     - met: 1.81331 us (at most 5)
     - met: 4.14413 us (at most 5)
     - met: 2.10093 us (at most 5)
     - met: 3.56773 us (at most 5)
   * - ``phase_margin``
     - met: 92.37551 deg (at least 60)
     - met: 98.47673 deg (at least 60)
     - met: 94.13128 deg (at least 60)
     - met: 96.79187 deg (at least 60)
   * - ``startup``
     - met: 21.1527 us (at most 50)
     - met: 18.31784 us (at most 50)
     - met: 26.16839 us (at most 50)
     - met: 19.04117 us (at most 50)
   * - ``input_resistance``
     - met: 226.1441 kohm (at least 50)
     - met: 405.2252 kohm (at least 50)
     - met: 263.8897 kohm (at least 50)
     - met: 346.3814 kohm (at least 50)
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
     - met: 0.4955835 mV (at most 10)
     - met: 0.1721992 mV (at most 10)
     - met: 0.2733401 mV (at most 10)
     - met: 0.2999044 mV (at most 10)

Every row of these benches was met at every crossing that ran.

Runs
----

.. list-table::
   :header-rows: 1

   * - Crossing
     - Conditions
     - Command
     - Date
     - Minutes
   * - fast_low_supply
     - ff, 70 C, 2.0 V, VDDL 1.32 V, passives bcs
     - ``signoff sim signoff/dogwatch.toml startup input settle loop threshold ripple burst --corner fast_hot --at vdd=2.0 --samples 0 -j 2 --out build/crossings/fast_low_supply``
     - 2026-12-25 03:59 UTC
     - 6.5
   * - slow_high_supply
     - ss, 0 C, 2.8 V, VDDL 1.08 V, passives wcs
     - ``signoff sim signoff/dogwatch.toml startup input settle loop threshold ripple burst --corner slow_cold --at vdd=2.8 --samples 0 -j 2 --out build/crossings/slow_high_supply``
     - 2026-12-25 04:05 UTC
     - 7.7
   * - slow_fast_passives
     - ss, 0 C, 2.0 V, VDDL 1.08 V, passives bcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst --corner slow_cold_rc_fast --samples 0 -j 2 --out build/crossings/slow_fast_passives``
     - 2026-12-25 04:13 UTC
     - 8.1
   * - fast_slow_passives
     - ff, 70 C, 2.8 V, VDDL 1.32 V, passives wcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst --corner fast_hot_rc_slow --samples 0 -j 2 --out build/crossings/fast_slow_passives``
     - 2026-12-25 04:21 UTC
     - 6.2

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
     - 6.1449e-08
     - 4.9687e-08
   * - ``iref_na``
     - 91.995
     - 33.292
     - 61.449
     - 49.687
   * - ``settle_time``
     - 2.1153e-05
     - 1.8318e-05
     - 2.6168e-05
     - 1.9041e-05
   * - ``settle_us``
     - 21.153
     - 18.318
     - 26.168
     - 19.041
   * - ``vbat_end``
     - 2
     - 2.8
     - 2
     - 2.8
   * - ``ready_end``
     - 2
     - -1.4744e-11
     - 2
     - -2.73e-07
   * - ``ready_time``
     - 6.0653e-05
     - not printed
     - 9.6624e-05
     - not printed
   * - ``ready_us``
     - 60.653
     - not printed
     - 96.624
     - not printed
   * - ``ready_ramp_v``
     - 0.022955
     - 0.031594
     - 0.037248
     - 0.020122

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
     - -0.00049558
     - -0.0001722
     - -0.00027334
     - -0.0002999
   * - ``high``
     - 0.19762
     - 0.19819
     - 0.19773
     - 0.19814
   * - ``low``
     - -0.00053658
     - -0.00016592
     - -0.00027411
     - -0.00033183
   * - ``exit_up``
     - 4.179e-05
     - 4.41e-05
     - 4.2076e-05
     - 4.3526e-05
   * - ``exit_down``
     - 6.1813e-05
     - 6.4144e-05
     - 6.2101e-05
     - 6.3568e-05
   * - ``settling_us``
     - 1.8133
     - 4.1441
     - 2.1009
     - 3.5677
   * - ``amp_offset_mv``
     - 0.49558
     - 0.1722
     - 0.27334
     - 0.2999
   * - ``amp_step_mv``
     - 198.12
     - 198.36
     - 198.01
     - 198.44

loop
~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``rest_end``
     - 0.88585
     - 0.93182
     - 0.98638
     - 0.81545
   * - ``vref_end``
     - 0.88634
     - 0.93199
     - 0.98665
     - 0.81573
   * - ``op_shift_mv``
     - 0.13907
     - 0.0065363
     - 0.05492
     - 0.026227
   * - ``op_ready_v``
     - 2
     - 2.8
     - 2
     - 2.8
   * - ``unity``
     - 4.8439e+05
     - 2.3399e+05
     - 4.3057e+05
     - 2.647e+05
   * - ``phase_deg``
     - -87.624
     - -81.523
     - -85.869
     - -83.208
   * - ``phase_margin_deg``
     - 92.376
     - 98.477
     - 94.131
     - 96.792
   * - ``unity_gain_khz``
     - 484.39
     - 233.99
     - 430.57
     - 264.7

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
     - 15
     - 15
     - 16
     - 15
   * - ``amp_pp_mv``
     - 11.927
     - 12.323
     - 12.568
     - 11.744
   * - ``vth_pp_mv``
     - 4.1896
     - 3.0801
     - 3.992
     - 3.2334
   * - ``comparator_toggles``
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
     - 15
     - 15
     - 16
     - 15
   * - ``decided_bits``
     - 2
     - 2
     - 2
     - 2
   * - ``rfin_mv``
     - 22.783
     - 23.16
     - 22.956
     - 23.007
   * - ``det_mv``
     - 2.8545
     - 3.5032
     - 3.3817
     - 2.8803
   * - ``amp_mv``
     - 18.199
     - 27.172
     - 23.9
     - 20.776
   * - ``bit_errors``
     - 0
     - 0
     - 0
     - 0
