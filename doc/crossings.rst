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
     - not: 1 of 1 runs gave no value: at slow_cold_rc_fast, the command of bench ripple exited with 1: "error "bench: the operating point of $deck fell back to a transient one from every start, $tried more tried (see $log)""; see build/crossings/slow_fast_passives/spec/ripple/slow_cold_rc_fast/command.log
     - met: 0 edges (at most 0)
   * - ``settling``
     - met: 1.83632 us (at most 5)
     - met: 4.18894 us (at most 5)
     - met: 2.12566 us (at most 5)
     - met: 3.6062 us (at most 5)
   * - ``phase_margin``
     - met: 92.24343 deg (at least 60)
     - met: 97.9294 deg (at least 60)
     - met: 93.83521 deg (at least 60)
     - met: 96.37864 deg (at least 60)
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
     - met: 1.599482 mV (at most 10)
     - met: 0.7537812 mV (at most 10)
     - met: 1.250131 mV (at most 10)
     - met: 0.9810641 mV (at most 10)
   * - ``ripple_margin``
     - met: 4.408569 mV (at least 2)
     - met: 3.985344 mV (at least 2)
     - not: 1 of 1 runs gave no value: at slow_cold_rc_fast, the command of bench ripple exited with 1: "error "bench: the operating point of $deck fell back to a transient one from every start, $tried more tried (see $log)""; see build/crossings/slow_fast_passives/spec/ripple/slow_cold_rc_fast/command.log
     - met: 5.195409 mV (at least 2)
   * - ``ripple_double``
     - met: 0 edges (at most 0)
     - met: 0 edges (at most 0)
     - not: 1 of 1 runs gave no value: at slow_cold_rc_fast, the command of bench ripple exited with 1: "error "bench: the operating point of $deck fell back to a transient one from every start, $tried more tried (see $log)""; see build/crossings/slow_fast_passives/spec/ripple/slow_cold_rc_fast/command.log
     - met: 0 edges (at most 0)

Every row of these benches was met at every crossing that ran.

Failures:

- ``build/crossings/slow_fast_passives/console.log: ripple: the command of bench ripple exited with 1: "error "bench: the operating point of $deck fell back to a transient one from every start, $tried more tried (see $log)""; see build/crossings/slow_fast_passives/spec/ripple/slow_cold_rc_fast/command.log``
- ``build/crossings/slow_fast_passives/console.log: row ripple not measured``
- ``build/crossings/slow_fast_passives/console.log: row ripple_margin not measured``
- ``build/crossings/slow_fast_passives/console.log: row ripple_double not measured``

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
     - 2026-12-25 07:18 UTC
     - 4.7
   * - slow_high_supply
     - ss, 0 C, 2.8 V, VDDL 1.08 V, passives wcs
     - ``signoff sim signoff/dogwatch.toml startup input settle loop threshold ripple burst --corner slow_cold --at vdd=2.8 --samples 0 -j 2 --out build/crossings/slow_high_supply``
     - 2026-12-25 07:23 UTC
     - 5.5
   * - slow_fast_passives
     - ss, 0 C, 2.0 V, VDDL 1.08 V, passives bcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst --corner slow_cold_rc_fast --samples 0 -j 2 --out build/crossings/slow_fast_passives``
     - 2026-12-25 07:28 UTC
     - 6.3
   * - fast_slow_passives
     - ff, 70 C, 2.8 V, VDDL 1.32 V, passives wcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst --corner fast_hot_rc_slow --samples 0 -j 2 --out build/crossings/fast_slow_passives``
     - 2026-12-25 07:35 UTC
     - 9.9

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
     - -0.0015995
     - -0.00075378
     - -0.0012501
     - -0.00098106
   * - ``high``
     - 0.19652
     - 0.19761
     - 0.19676
     - 0.19747
   * - ``low``
     - -0.0016343
     - -0.00075449
     - -0.0012544
     - -0.0010113
   * - ``exit_up``
     - 4.1821e-05
     - 4.4155e-05
     - 4.2106e-05
     - 4.3579e-05
   * - ``exit_down``
     - 6.1836e-05
     - 6.4189e-05
     - 6.2126e-05
     - 6.3606e-05
   * - ``settling_us``
     - 1.8363
     - 4.1889
     - 2.1257
     - 3.6062
   * - ``amp_offset_mv``
     - 1.5995
     - 0.75378
     - 1.2501
     - 0.98106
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
   * - ``rest_end``
     - 0.88545
     - 0.93155
     - 0.986
     - 0.81513
   * - ``vref_end``
     - 0.88634
     - 0.93199
     - 0.98665
     - 0.81572
   * - ``op_shift_mv``
     - 0.54073
     - 0.27603
     - 0.44438
     - 0.33917
   * - ``op_ready_v``
     - 2
     - 2.8
     - 2
     - 2.8
   * - ``unity``
     - 4.877e+05
     - 2.3484e+05
     - 4.3296e+05
     - 2.6588e+05
   * - ``phase_deg``
     - -87.757
     - -82.071
     - -86.165
     - -83.621
   * - ``phase_margin_deg``
     - 92.243
     - 97.929
     - 93.835
     - 96.379
   * - ``unity_gain_khz``
     - 487.7
     - 234.84
     - 432.96
     - 265.88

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
     - not printed
     - 15
   * - ``amp_pp_mv``
     - 4.4582
     - 3.7267
     - not printed
     - 3.4741
   * - ``vth_pp_mv``
     - 4.151
     - 2.9704
     - not printed
     - 3.1091
   * - ``amp_spike_mv``
     - 2.6887
     - 2.521
     - not printed
     - 2.4694
   * - ``margin_mv``
     - 4.4086
     - 3.9853
     - not printed
     - 5.1954
   * - ``comparator_toggles``
     - 0
     - 0
     - not printed
     - 0
   * - ``margin_double_mv``
     - 2.398
     - 2.2024
     - not printed
     - 3.5067
   * - ``toggles_double``
     - 0
     - 0
     - not printed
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
     - 22.764
     - 23.153
     - 22.946
     - 23
   * - ``det_mv``
     - 2.9638
     - 3.632
     - 3.5214
     - 2.9954
   * - ``amp_mv``
     - 18.802
     - 27.829
     - 24.611
     - 21.403
   * - ``bit_errors``
     - 0
     - 0
     - 0
     - 0
