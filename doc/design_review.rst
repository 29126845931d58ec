Design review
=============

The plan was reviewed before design work by reading it against the
specification, with concrete cases worked at the worst corner. Each finding
below was fixed in the plan, and the last column names the bench or run that
covers it. Benches are run by ``signoff run signoff/dogwatch.toml`` in CI
unless the row says otherwise. Cases S1 and S2 come from a second reading of
the plan, made after the first cut was under way, and cases F1 to F6 from a
review of the first cut's runs. Their figures are in the README, from the CI
run of the commit that added these rows, on the schematic. Cases E1 to E3
come from the first runs with dw_detector, dw_feedback and dw_ota
extracted, and their figures are the README's extracted ones.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - Both pseudo-resistors went to VREF, so nothing returned AMP to INN at
       DC, and AMP sat at a rail at every corner.
     - blocks every chain row
     - The INN pseudo-resistor is across Cf (AMP to INN), the INP one goes to
       VREF. AMP rests at VREF plus the amplifier's offset.
     - settle bench, ``amp_offset_mv`` under 10 mV at every corner (row
       ``amp_offset``); then the settle and burst benches.
   * - R2
     - Sized for 3.5 us at tt, the stage settles in 5.1 us at slow_cold
       before extraction and the detector's RC.
     - blocks the settling row
     - Sized at slow_cold for 4.3 us there, detector RC and an extraction
       allowance included.
     - ``tclsh design/ota_sizing.tcl`` prints 4.13 us at slow_cold (run by
       hand, not in CI, about 95 s); settle bench at every corner (row
       ``settling``), in CI: 4.23 us at slow_cold on the schematic (CI run
       of abdb7c1) and 4.39 us with the core extracted (CI run of
       cc75b78).
   * - R3
     - A string current from the beta multiplier alone makes the step grow
       14% from 27 to 70 C, and code 0 was said to lie both above and below
       rest.
     - breaks the 2 mV step, degrades burst margin at fast_hot
     - 1.6 mV step from a current mixed from a PTAT share and a Vgs/R share,
       large mirror devices, one code map (code 0 highest).
     - threshold bench at every corner (row ``threshold_step``), trim bench,
       burst bench at fast_hot; the threshold bench over 20 mismatch samples
       at tt (row ``threshold_step_mismatch``, statistic 3sigma), in CI.
   * - R4
     - RX high for carrier after a single VDDL inverter read an unpowered
       cell side as carrier, so a supply ramp with CODE 0xF0 or 0xFF woke the
       part.
     - false wake
     - Comparator output high for carrier and held low until READY, RX_N
       from the VDDL inverter, correlator arms after 8 idle samples.
     - powerup bench with CODE 0xFF at every corner (row ``false_wakes``);
       ``powerup_f0`` with CODE 0xF0 (rows ``false_wakes_f0``,
       ``powerup_quiet_f0``) and ``powerup_late`` with the cell up first and
       VDDL later, the correlator in reset until VDDL is up (rows
       ``false_wakes_late``, ``powerup_quiet_late``), every corner, in CI.
   * - R5
     - TRIM = 00000 put the trip point below rest, so the comparator sat
       high with no RF and CODE 0xFF woke the part before trim.
     - false wake
     - TRIM = 00000 selects the highest trip point, about 30 mV above rest.
     - powerup bench at TRIM = 00000, no RF, CODE 0xFF (rows
       ``powerup_quiet`` and ``false_wakes``); threshold bench prints
       ``trip_at_code0_mv``.
   * - R6
     - After a supply ramp the pseudo-resistors leave AMP 0.17 V from VREF
       at 50 us and settle only after about 36 ms.
     - receiver deaf for tens of ms after power-up
     - Hold switches short INN to AMP and INP to VREF until READY, and READY
       also holds the comparator's output low.
     - powerup bench prints ``ready_us`` and ``amp_step_mv`` (AMP minus VREF
       1 us before READY rises).
   * - R7
     - 30 flops at 800 kHz draw about 0.72 uA from VDDL, and d_cosim draws
       nothing, so the current bench would leave the correlator out.
     - misses the 3 uA target, current row incomplete
     - Clock gated outside a frame; the current bench simulates the Yosys
       gate netlist on the kit's standard-cell transistors.
     - current bench at tt (row ``current``). The flow's power report
       (3.3 uW at OpenSTA's default activity with the clock ungated, CI
       run of 0b225c4) bounds a correlator in a frame.
   * - R8
     - With a Q 15 coil RFIN is at most 26.7 mV even for a lossless chip, and
       a 20 kohm input with a 0.9 divider leaves AMP at 13.8 mV at fast_hot.
     - blocks the burst row at fast_hot if the input is low-ohmic
     - Input of 50 kohm or more, gate ratio 0.9 or more, levels recomputed,
       trip target 7 mV.
     - input bench at every corner (rows ``input_resistance`` and
       ``gate_ratio``); the burst bench prints ``rfin_mv``, ``det_mv`` and
       ``amp_mv``.
   * - R9
     - The 0.5 mV rms noise figure needs an amplifier of about 1.2 uA.
     - figure missed, no row fails
     - Noise budget under 1 mV rms, a .noise estimate.
     - noise bench at every corner, a .noise estimate (stretch row
       ``noise``).
   * - R10
     - Bench budgets added to about 180 core-minutes.
     - CI time
     - Budgets cut to 160 core-minutes. Measured in CI with the core
       extracted, the burst bench took longer than its 8 minutes at
       slow_cold and the model bench longer than its 4 minutes, while the
       whole CI stayed within 30 minutes.
     - the whole CI's wall-clock, recorded in the README: 1380 s in the
       CI run of 0b225c4, with burst spans of 432, 663, 435 s and model
       spans of 319, 371, 316 s.
   * - S1
     - Charge that the opening hold switches leave on Cf decays through the
       pseudo-resistor (time constant of seconds at tt), so a code found
       shortly after READY carries a shift that later fades.
     - trim error up to several mV
     - The charge is cut at its cause (case F1), so that a code found soon
       after READY holds: the shift that opening the switches leaves at AMP
       is held to 0.15 mV, against a trim error of 1.5 mV. Trimming only
       after five high-pass time constants (seconds) was not taken.
     - ``powerup_trimmed`` at trim code 14, every corner (row
       ``hold_shift``), in CI; see F1.
   * - S2
     - The stretched tail of a final 1 starts a false frame in two thirds of
       clock phases, and the next code is split between frames.
     - missed wake
     - The correlator abandons a frame at the fourth idle sample of its
       first bit, since valid codes start with a 1.
     - correlator testbench (``make rtl-test``): a code that follows another
       ending in 1, with a 0.85 us carrier tail, 40 us later.
   * - F1
     - Measured on the first cut: AMP is 0.45 to 0.66 mV off when READY
       rises, and that charge decays through the pseudo-resistors over
       seconds, after the trim has absorbed it. With the worst trim error of
       1.12 mV the trip point can end 1.8 mV off target.
     - trim row missed in use
     - READY rises in 2 ns through a buffer in dw_reference whose last stage
       runs from a filtered VBAT (2 Mohm into 2 pF). The hold switches are
       one 0.3/2 um pMOS a side. Dummies, nMOS switches and wells
       on INN and INP were tried and are recorded, with their figures, in
       the failure note on hold-switch charge.
     - ``powerup_trimmed`` (row ``hold_shift``: AMP minus VREF 20 us after
       READY against a second chain held before READY, trim code 14) at
       every corner, in CI (0.070, 0.038 and 0.141 mV in the run of commit
       4f6def3). The trim bench read its trip point against AMP at t = 0,
       before the release had settled, and from a ramp too fast for the
       comparator (failure note on the trip point's rest); with both
       mended, ``signoff sim signoff/dogwatch.toml trim --corner tt
       --samples 20`` gave a worst trim error of 1.01 mV, so the sum with
       the worst shift is 1.15 mV.
   * - F2
     - The settle bench drove READY from an ideal PWL source, which stands
       between dw_reference and dw_feedback.
     - bench not of the IP
     - READY comes from dw_reference in every bench, held low for the
       operating point and released at t = 0, as in the chain benches.
     - settle bench at every corner (rows ``settling``, ``amp_offset``), in
       CI; loop, noise and overload take READY the same way.
   * - F3
     - At fast_hot the loop bench's operating point came only from the
       transient fallback, so its phase margin was taken around a state not
       shown to be the circuit's own.
     - stability not shown at one corner
     - The loop bench loads AMP with the comparator's input capacitance, as
       the noise bench does (dw_comparator's latches were free in the
       operating point), uses 1 Gohm DC paths across the pseudo-resistors,
       and prints ``op_shift_mv``, the operating point against the state
       that a transient from the held power-up reaches by itself. The loop
       and noise benches run through ``bench/settled_op.tcl``, which takes
       a nodeset of every node from the end of a 30 us settling run of the
       same circuit and fails when the operating point falls back or READY
       is low there. In
       dw_reference a timer leaker that leaked as much as the timer's
       charging current at fast_hot, which gave a second DC rest with READY
       low, is now 1/2 um.
     - loop bench at every corner (row ``phase_margin``), in CI. With the
       single hold switches of F1 the operating point at fast_hot fell back
       again until the settling run's nodesets came in;
       ``signoff sim signoff/dogwatch.toml loop noise --corner CORNER``
       then converged by Newton at tt, slow_cold and fast_hot with READY
       high (failure note on the loop operating point).
   * - F4
     - Measured on the schematic at tt: after a -20 dBm carrier for 80 us
       AMP rested 36.5 mV below VREF and returned with a time constant of
       about 1.3 s, so -45 dBm bits 0.4 and 1.4 ms later stayed below VTH.
     - missed wakes for seconds after a strong carrier
     - The INP pseudo-resistor has its gate and well on INP, so that both
       stay off in the direction an overload drives them, and the hold
       switches are 2 um long, which cuts their leakage with AMP at the rail
       (failure note on the baseline after a strong carrier).
     - overload bench (row ``overload_recovery``: AMP within 2 mV of its rest
       0.5 ms after a 0.25 V, 80 us step at DETP) at every corner, in CI;
       ``make overload-chain CORNER=...`` with -20 dBm for 80 us and the
       wake code at -45 dBm 0.5 ms later, outside CI. Its runs at reltol
       1e-3 (commit 0d9b175) did not wake at any corner, which 10 us
       overloads at three tolerances traced to the integration's charge
       error (failure note on charge drift under a strong carrier); the
       bench now runs at 1e-5 and has not been run there (pending row
       ``overload-chain``).
   * - F5
     - Under the 50 mV square ripple AMP jumped about 7 mV above VREF at each
       rising VBAT edge and reached VTH at slow_cold; the ripple row held only
       because the comparator cannot follow so short a spike.
     - binding ripple row rests on an unmeasured property
     - Three coupling paths were cut: the output current source M7 of dw_ota
       (gate overlap and drain junction into AMP, now a fifth of the width
       with its own diode), the tail source M5 (TAIL moved INN and INP
       through the pair's gates, now 200 fF from TAIL to VSS), and READY,
       which sat on VBAT and reached AMP through the hold switches'
       gate-to-well capacitance (its last stage now runs from the filtered
       VBF). The comparator's own share of about 1.5 mV remains (failure
       note on the AMP spike).
     - ripple bench at every corner, in CI: rows ``ripple_margin`` (VTH minus
       the peak of AMP at least 2 mV under 50 mV) and ``ripple_double`` (no
       toggle at 100 mV, same code).
   * - F6
     - The burst bench was listed at about 15 minutes of one core at each
       corner, trim included, against a budget of 8 minutes.
     - CI time
     - None in the bench. In the CI run of commit 4f6def3 it took 268, 314
       and 257 s at tt, slow_cold and fast_hot, trim included. Since the
       trim bench's slower ramps (about 100 s a sample) share the cores, the
       CI run of commit abdb7c1 gave 459, 553 and 444 s, over the 8 minutes
       at slow_cold; alone on the machine it took 437 s there. The whole CI
       took 681 s. With the core extracted, the CI run of commit cc75b78
       gave 467, 693 and 460 s, and the whole CI 735 s. The plan's per-bench budgets are listed as pending
       (row ``bench-budgets``).
     - CI runs of commits 4f6def3 and abdb7c1 (spans of the burst bench's
       run folders), and ``signoff sim signoff/dogwatch.toml burst --corner
       slow_cold`` alone.
   * - E1
     - With dw_feedback drawn, AMP rested 36, 23 and 40 mV from VREF at tt,
       slow_cold and fast_hot. READY's route passed XRP's well and the INP
       drop, 0.58 fF from READY to INP against 0.05 fF to INN, and the
       charge of READY's edge stays on the input nodes once the hold
       switches open.
     - blocks rows ``amp_offset`` and ``hold_shift``
     - READY runs from each switch's outer gate contact to the block's edge
       and round it, 8 um from every input-node shape (8.4 and 9.1 aF).
       The INP drop sits 0.8 um nearer its switch, so that INP takes the
       0.6 aF that offsets the edge's charge on AMP through XSN's gate over
       its well (failure note on READY's edge on the drawn input nodes).
     - settle bench (row ``amp_offset``: 1.08, 1.12 and 1.41 mV) and
       powerup_trimmed bench (row ``hold_shift``: 0.050, 0.036 and
       0.118 mV) at every corner, extracted, in CI.
   * - E2
     - The first drawing of dw_feedback gave a closed-loop gain of 9.63 at
       fast_hot against 9.90 on the schematic: 2.14 fF of wiring from AMP
       to INN, 5.6% of Cf.
     - stage gain 3.7% low, so every level at AMP is lower
     - AMP leaves XCFN away from INN under the dummy ring, with a VREF
       strip between them, and meets INN only inside XRN and XSN (failure
       note on the closed-loop gain of the drawn array).
     - ``signoff run signoff/dw_feedback.toml``, row ``gain_error`` (at most
       2%, 0.009 to 0.052% extracted), in CI.
   * - E3
     - The L-match was tuned on the schematic's input at tt (317 kohm,
       16.9 fF). The drawn detector's input is 174 kohm and 24.3 fF, which
       detuned it, and RFIN fell from 23.0 to 21.8 mV peak at -45 dBm at
       tt.
     - less burst margin
     - The L-match is tuned again on the extracted input at tt
       (``tclsh bench/lmatch.tcl 174.31 24.27 > bench/lmatch.inc``): RFIN
       is 22.5 mV and AMP 23.4 mV above rest at tt.
     - burst bench at every corner, extracted, in CI (row ``burst``).
