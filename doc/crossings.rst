Crossings
=========

The corners of CI pair slow transistors with the cold end, the low supply and
slow passives, and fast transistors with the hot end, the high supply and fast
passives. The crossings below take the other combinations that the
specification's ranges allow. Each block's shortest bench and the whole
chain's power-up run once at each of them, with dw_detector, dw_feedback and
dw_ota extracted as in CI, outside CI. ``make crossings`` runs them through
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
     - met: 1.74084 us (at most 5)
     - met: 4.06318 us (at most 5)
     - met: 2.03835 us (at most 5)
     - met: 3.4832 us (at most 5)
   * - ``phase_margin``
     - met: 82.3886 deg (at least 60)
     - met: 88.98322 deg (at least 60)
     - met: 84.09209 deg (at least 60)
     - met: 87.29612 deg (at least 60)
   * - ``startup``
     - met: 21.246 us (at most 50)
     - met: 20.16937 us (at most 50)
     - met: 26.3382 us (at most 50)
     - met: 18.46643 us (at most 50)
   * - ``input_resistance``
     - met: 149.9303 kohm (at least 50)
     - met: 193.2653 kohm (at least 50)
     - met: 160.3503 kohm (at least 50)
     - met: 179.668 kohm (at least 50)
   * - ``gate_ratio``
     - met: 0.922683 (at least 0.9)
     - met: 0.9425278 (at least 0.9)
     - met: 0.9260507 (at least 0.9)
     - met: 0.9397105 (at least 0.9)
   * - ``threshold_step``
     - met: 1.578 mV (at most 2)
     - met: 1.6617 mV (at most 2)
     - met: 1.751 mV (at most 2)
     - met: 1.4582 mV (at most 2)
   * - ``powerup_quiet``
     - met: 0 (at most 0)
     - met: 0 (at most 0)
     - met: 0 (at most 0)
     - met: 0 (at most 0)
   * - ``false_wakes``
     - met: 0 wakes (at most 0)
     - met: 0 wakes (at most 0)
     - met: 0 wakes (at most 0)
     - met: 0 wakes (at most 0)
   * - ``amp_offset``
     - met: 0.3887022 mV (at most 10)
     - met: 0.1879135 mV (at most 10)
     - met: 0.2396909 mV (at most 10)
     - met: 0.2919344 mV (at most 10)
   * - ``ripple_margin``
     - met: 5.922775 mV (at least 2)
     - met: 6.040724 mV (at least 2)
     - met: 4.832922 mV (at least 2)
     - met: 5.215146 mV (at least 2)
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
     - ``signoff sim signoff/dogwatch.toml startup input settle loop threshold ripple burst powerup --corner fast_hot --at vdd=2.0 --samples 0 -j 2 --out build/crossings/fast_low_supply``
     - 6ef2b90
     - 2026-12-27 05:41 UTC
     - 20.8
   * - slow_high_supply
     - ss, 0 C, 2.8 V, VDDL 1.08 V, passives wcs
     - ``signoff sim signoff/dogwatch.toml startup input settle loop threshold ripple burst powerup --corner slow_cold --at vdd=2.8 --samples 0 -j 2 --out build/crossings/slow_high_supply``
     - 6ef2b90
     - 2026-12-27 05:41 UTC
     - 27.3
   * - slow_fast_passives
     - ss, 0 C, 2.0 V, VDDL 1.08 V, passives bcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst powerup --corner slow_cold_rc_fast --samples 0 -j 2 --out build/crossings/slow_fast_passives``
     - 6ef2b90
     - 2026-12-27 05:41 UTC
     - 27.8
   * - fast_slow_passives
     - ff, 70 C, 2.8 V, VDDL 1.32 V, passives wcs
     - ``signoff sim sweeps/crossings.toml startup input settle loop threshold ripple burst powerup --corner fast_hot_rc_slow --samples 0 -j 2 --out build/crossings/fast_slow_passives``
     - 6ef2b90
     - 2026-12-27 05:41 UTC
     - 21.4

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
     - 9.1997e-08
     - 3.3293e-08
     - 6.1474e-08
     - 4.9671e-08
   * - ``iref_na``
     - 91.997
     - 33.293
     - 61.474
     - 49.671
   * - ``settle_time``
     - 2.1246e-05
     - 2.0169e-05
     - 2.6338e-05
     - 1.8466e-05
   * - ``settle_us``
     - 21.246
     - 20.169
     - 26.338
     - 18.466
   * - ``vbat_end``
     - 2
     - 2.8
     - 2
     - 2.8
   * - ``ready_end``
     - 2
     - 3.5989e-12
     - -1.6147e-06
     - 1.033e-08
   * - ``ready_time``
     - 6.3209e-05
     - not printed
     - not printed
     - not printed
   * - ``ready_us``
     - 63.209
     - not printed
     - not printed
     - not printed
   * - ``ready_ramp_v``
     - 0.031636
     - 0.044185
     - 0.0558
     - 0.026293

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
     - 149.93
     - 193.27
     - 160.35
     - 179.67
   * - ``input_ff``
     - 25.821
     - 23.868
     - 24.911
     - 24.794
   * - ``gate_ratio``
     - 0.92268
     - 0.94253
     - 0.92605
     - 0.93971

settle
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``junction_gmin``
     - 1e-15
     - 1e-15
     - 1e-15
     - 1e-15
   * - ``junction_area_um2``
     - 0.102
     - 0.102
     - 0.102
     - 0.102
   * - ``rest``
     - -0.0003887
     - -0.00018791
     - -0.00023969
     - -0.00029193
   * - ``high``
     - 0.19425
     - 0.19649
     - 0.19567
     - 0.19608
   * - ``low``
     - -0.00042873
     - -0.00019948
     - -0.00025185
     - -0.00032772
   * - ``exit_up``
     - 4.1652e-05
     - 4.3992e-05
     - 4.1987e-05
     - 4.3416e-05
   * - ``exit_down``
     - 6.1741e-05
     - 6.4063e-05
     - 6.2038e-05
     - 6.3483e-05
   * - ``settling_us``
     - 1.7408
     - 4.0632
     - 2.0383
     - 3.4832
   * - ``amp_offset_mv``
     - 0.3887
     - 0.18791
     - 0.23969
     - 0.29193
   * - ``amp_step_mv``
     - 194.64
     - 196.68
     - 195.91
     - 196.37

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
     - 2.7823
     - 1.9999
     - 2.7916
   * - ``junction_gmin``
     - 1e-15
     - 1e-15
     - 1e-15
     - 1e-15
   * - ``junction_area_um2``
     - 0.102
     - 0.102
     - 0.102
     - 0.102
   * - ``op_shift_mv``
     - 0.38615
     - 0.13599
     - 0.26952
     - 0.18951
   * - ``op_ready_v``
     - 2
     - 2.8
     - 2
     - 2.8
   * - ``unity``
     - 4.2941e+05
     - 2.0938e+05
     - 3.8088e+05
     - 2.373e+05
   * - ``phase_deg``
     - -97.611
     - -91.017
     - -95.908
     - -92.704
   * - ``phase_margin_deg``
     - 82.389
     - 88.983
     - 84.092
     - 87.296
   * - ``unity_gain_khz``
     - 429.41
     - 209.38
     - 380.88
     - 237.3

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
     - 1.4582
   * - ``step_min_mv``
     - 1.5512
     - 1.6353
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
     - 0.3
     - 1
     - 0.9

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
     - 3.4276
     - 2.9204
     - 3.1956
     - 2.9898
   * - ``vth_pp_mv``
     - 3.8984
     - 3.401
     - 3.6758
     - 3.454
   * - ``amp_spike_mv``
     - 1.8002
     - 1.5878
     - 1.7134
     - 1.6306
   * - ``margin_mv``
     - 5.9228
     - 6.0407
     - 4.8329
     - 5.2151
   * - ``comparator_toggles``
     - 0
     - 0
     - 0
     - 0
   * - ``margin_double_mv``
     - 5.16
     - 5.3607
     - 4.2413
     - 4.3912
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
     - 22.211
     - 22.58
     - 22.371
     - 22.432
   * - ``det_mv``
     - 2.3659
     - 3.1373
     - 2.952
     - 2.4846
   * - ``amp_mv``
     - 18.169
     - 27.046
     - 24.065
     - 20.528
   * - ``bit_errors``
     - 0
     - 0
     - 0
     - 0

powerup
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - fast_low_supply
     - slow_high_supply
     - slow_fast_passives
     - fast_slow_passives
   * - ``junction_gmin``
     - 1e-15
     - 1e-15
     - 1e-15
     - 1e-15
   * - ``junction_area_um2``
     - 0.102
     - 0.102
     - 0.102
     - 0.102
   * - ``false_wakes``
     - 0
     - 0
     - 0
     - 0
   * - ``strobes_max``
     - 0
     - 0
     - 0
     - 0
   * - ``ready_at``
     - 7.1266e-05
     - 0.0001938
     - 0.00011206
     - 0.0001229
   * - ``amp_at_ready``
     - 0.88651
     - 0.93239
     - 0.98672
     - 0.81621
   * - ``vref_at_ready``
     - 0.8869
     - 0.93258
     - 0.98697
     - 0.81651
   * - ``rx_min``
     - 1.32
     - 1.0799
     - 1.0799
     - 1.32
   * - ``rail``
     - 1.32
     - 1.08
     - 1.08
     - 1.32
   * - ``ready_us``
     - 66.266
     - 188.8
     - 107.06
     - 117.9
   * - ``amp_step_mv``
     - 0.3891
     - 0.1924
     - 0.2445
     - 0.3026
   * - ``carrier_seen``
     - 0
     - 0
     - 0
     - 0
