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

Review of the first version as built
------------------------------------

The landed first version was reviewed again as built, with held-out runs
on the extracted core, and its second plan once more. Cases G1 to G5, L1 to
L5 and D1 to D5 come from that review, V1 to V5 from the review of the
second plan. Where a case is still open, its part is not built yet and is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - The correlator frames from the first carrier sample after idle and
       never realigns, so an 8 us interferer that ends 1 to 79 us before
       0xB5 blocks the wake at 34 of 40 offsets.
     - missed wake whenever anything precedes the code
     - Open. A sliding correlator (eight majority decisions over the last
       64 samples every clock, WAKE after three matching clocks).
     - none yet (pending row ``sliding-correlator``)
   * - G2
     - A strong carrier drives the stage to its rail, and RX_N stays low
       about 5 us into the next bit, while the majority tolerates four
       carrier samples in a zero.
     - missed or wrong bits for strong signals
     - The input limit XML (nMOS from DETP to DETN, gate on AMP) keeps the
       stage off its rail, and a clamp on NB in dw_comparator keeps the
       preamplifier from VBAT under a strong carrier (failure notes on the
       stage's input limit and on the comparator's release).
     - release bench at every corner (rows ``release_weak`` and
       ``release_strong``), in CI, CI run of commit 910a5c0: -45 dBm size 1.21, 1.75 and 0.71 us, 0.25 V 2.31, 2.92 and 1.60 us at tt, slow_cold and fast_hot (extracted);
       the chain at -20 dBm (pending row ``strong-chain``) and the model's
       strong levels (pending row ``model-in-use``) are open
   * - G3
     - The model's comparator delays are transport delays, so a short gap
       in the carrier leaves RX_N idle for the rest of the burst.
     - model wrong on short gaps
     - Open. Inertial delays.
     - none yet (pending row ``model-in-use``)
   * - G4
     - The model's supply path is never driven, and its flat gain misses
       the 3.1 mV edge spikes that the transistors show.
     - supply rejection untested in the model
     - Open. The square ripple driven in the model bench, with the edge
       spike.
     - none yet (pending row ``model-in-use``)
   * - G5
     - Stage benches stand an ideal 260 or 300 kohm and 0.2 pF in for the
       detector at every corner, and the high-pass figure is a bound that
       passes even when the step grows.
     - stage figures not of the IP at the slow and fast corners
     - Open for the settle, overload, trim and model benches. The release
       bench already measures the drawn detector's output resistance,
       capacitance and level at its corner.
     - release bench (partly); pending row ``model-in-use``
   * - L1
     - XRP's n-well sat on INP, 1.1 V above the substrate, and its leakage
       (about 1.8 fA at 27 C and 0.4 pA at 70 C by the kit's nearest
       junction model) against XRP's femtoamperes put AMP tens of mV off,
       while no model held the junction and gmin hid it.
     - trim out of range, burst or carrier-seen rows missed at temperature
     - XRP's well is on VREF, so no n-well sits on INP or INN. Every bench
       that holds dw_feedback adds the kit's dpantenna diode for each p+
       diffusion on INP and INN at its drawn area and perimeter
       (``cells/dw_junctions.spice``) with gmin at 1e-15 S, and fails
       without them (failure notes on the stage's input limit and on gmin
       in the power-up runs).
     - settle bench at every corner with the junctions in the netlist
       (row ``amp_offset``), fast_hot at 70 C, in CI, CI run of commit 910a5c0: 0.25, 0.19 and 0.39 mV at tt, slow_cold and fast_hot (extracted); the rest is taken 36 to 40 us after READY, since a DC solution of the stage did not converge (failure note on the rest level with the junctions)
   * - L2
     - dw_feedback's INP and INN left 69 um apart on opposite edges, next
       to READY, and ``hold_shift`` passed only through a tuned 0.6 aF
       imbalance.
     - trim row missed in use
     - The P half mirrors the N half, and INN, DETN, AMP, VSS, VREF, DETP
       and INP leave side by side on the edge that faces dw_ota. READY runs
       outside the dummy ring, each hold switch's gate is contacted at its
       source end behind a Metal1 shield on the well's net, and the
       pseudo-resistors' gates sit beyond the extraction halo. The tuned
       imbalance is gone (failure note on READY at the hold switches).
     - rows ``ready_inn`` and ``ready_inp`` of
       ``signoff/dw_feedback.toml`` (at most 0.5 aF, extracted), rows
       ``hold_shift``, ``hold_shift_coupled`` and ``trip_in_use``, in CI,
       CI run of commit 910a5c0: READY to INN and to INP 0.000 aF, hold shift 0.014, 0.004 and 0.013 mV, with 1 aF more 0.086, 0.051 and 0.091 mV, trip error in use 0.95 mV at worst (sample 8) (extracted)
   * - L3
     - dw_ota's XM7 was drawn as one 2 um finger, not five 0.4 um fingers,
       so the output mirror ran at 3.87 to 4.10 against 5.01; LVS passed.
     - second stage 18 to 25% under its sizing
     - XM7 as five 0.4 um fingers sharing a common-centroid column with
       XMPB (D A A A B D A D A D), XM5 as 17 fingers of 2 um as in the
       schematic. Each layout script states its matching patterns once and
       stops when a centroid or a mirror image is off.
     - the scripts' own checks (``make layout``); settle and loop benches
       with the core extracted, CI run of commit 910a5c0: settling 2.81, 4.09 and 1.73 us, phase margin 86.4, 88.4 and 82.8 deg
   * - L4
     - The detector's arms were wired unlike: BN coupled 5.68 fF into DETP
       and 0.21 fF into DETN, DETP's bar was longer, and GS sat on the
       lower plate of XCS.
     - supply and bias coupling into the signal, gate ratio 0.919 at
       fast_hot
     - VSS bars between BN and the outputs, DETP and DETN bars both
       31.6 um, XCS turned so that GS is on its upper plate like GR (in the
       schematic too). BN now couples 0.31 and 0.22 fF.
     - input bench (gate ratio 0.934, 0.942 and 0.923) and psr bench, extracted, CI run of commit 910a5c0
   * - L5
     - Cf sat 23 um off the Cin array's centre, on opposite sides.
     - small gain imbalance under a gradient
     - XCFN and XCFP beside the centre of the Cin array, point-symmetric
       about it, behind VREF strips.
     - the layout script's centroid and mirror checks; row ``gain_error``
       of ``signoff/dw_feedback.toml``
   * - D1
     - The production trim is described only as a simulation at the
       amplifier input, which a tester cannot run from the pins.
     - every part needs the trim
     - Open. The datasheet describes it through the pins.
     - none yet (pending row ``datasheet-integration``)
   * - D2
     - VDDL draws 0.51 uA at tt, about a fifth of the total, and the cause
       is not traced.
     - current budget
     - Open. Trace it and give the current at every corner.
     - none yet (pending row ``vddl-current``)
   * - D3
     - Start-up and threshold figures were labelled extracted although
       their benches hold no drawn block.
     - wrong provenance
     - Open for the datasheet. The README labels them schematic.
     - README; pending row ``datasheet-integration``
   * - D4
     - "DRC clean" was said while signoff runs no antenna or density rules
       on these cells, and the stage's gates float on long wires.
     - possible antenna damage
     - The kit's KLayout antenna deck runs on each drawn block
       (``layout/antenna.tcl``, ``make antenna``), as a row of zero
       violations in each analog configuration. No density deck runs.
     - rows ``antenna`` of ``signoff/dw_detector.toml``,
       ``dw_feedback.toml`` and ``dw_ota.toml``, CI run of commit 910a5c0: no violation in any block
   * - D5
     - WAKE latency, the clock's tolerance, the arming time and the
       largest RF input are not given.
     - integration
     - Open. Datasheet rows from the logic and strong-bit benches.
     - none yet (pending row ``datasheet-integration``)
   * - V1
     - A 64-sample window spans 78.4 us with the clock 2% fast, so 0x95
       matches 0xB5 in about a third of the phases; 0x90, 0xA0 and 0xA8
       are matched by a flip shifted by whole bits.
     - false wake on a flipped code
     - Open. WAKE after three consecutive matching clocks, the safe codes
       computed over all 128.
     - none yet (pending row ``sliding-correlator``)
   * - V2
     - RX_N already rises 3.25 us after the end of a -45 dBm bit at
       slow_cold, so a release row of 2.5 us cannot be met, and the frame
       starts one rise delay after the carrier.
     - row unreachable
     - The row is on the lengthening, the release delay less the rise
       delay of the same bit, at most 3.0 us at every corner and level.
     - release bench at every corner (rows ``release_weak`` and
       ``release_strong``), in CI, CI run of commit 910a5c0: -45 dBm size 1.21, 1.75 and 0.71 us, 0.25 V 2.31, 2.92 and 1.60 us at tt, slow_cold and fast_hot (extracted)
   * - V3
     - Once the hold switches are off, READY's swing lands whole on INN or
       INP, so a 0.15 mV row with 5 aF more is out of reach whatever the
       switches do.
     - row unreachable
     - INN and INP are shielded from READY by construction (case L2). The
       hold shift is tested with 1 aF more on either side, and judged in
       use as the signed trim error plus the same sample's signed shift.
       INN carries XDN, a copy of XRP's gate load, so that both input nodes
       have the same capacitance, and three unit capacitors load AMP to
       VSS against READY's kick through XSN (failure note on the input
       balance).
     - powerup_coupled bench at every corner (row
       ``hold_shift_coupled``) and trim bench over 20 samples (row
       ``trip_in_use``), in CI, CI run of commit 910a5c0: READY to INN and to INP 0.000 aF, hold shift 0.014, 0.004 and 0.013 mV, with 1 aF more 0.086, 0.051 and 0.091 mV, trip error in use 0.95 mV at worst (sample 8) (extracted)
   * - V4
     - With XRP's well on VREF, a 0.25 V overload drives INP 0.22 V up and
       forward biases XRP's source, 2.7 mV at AMP at fast_hot against the
       2 mV row.
     - overload row missed
     - XRP's well on VREF together with the input limit XML, chosen from
       eight candidates of well and limit run with the overload bench at
       fast_hot (failure note on the stage's input limit).
     - overload bench at every corner (row ``overload_recovery``), in CI,
       CI run of commit 910a5c0: 0.053, 0.001 and 0.677 mV at tt, slow_cold and fast_hot (extracted)
   * - V5
     - A whole-chain strong bit needs reltol 1e-5 for a true baseline,
       about 29 minutes a corner, and the replica fault reruns the model
       bench two deep.
     - CI past 30 minutes or a false figure
     - The release is measured in CI on the stage and comparator through
       the detector's output impedance at reltol 1e-4. The chain at
       -20 dBm and the model's strong levels are open.
     - CI wall-clock in the README (4730 s in the CI run of commit 910a5c0, past the 30 minutes; pending row ``ci-time``); pending rows
       ``strong-chain`` and ``model-in-use``
   * - P1
     - Hold closed the amplifier at unity through 0.45 Mohm: 10 to 25
       degrees; READY cut the limit cycle at any phase.
     - stuck or deaf
     - 25 Mohm hold resistance; READY waits for the cell.
     - ``signoff/powerup.toml``, trim bench, CI run of 7dd9512
   * - P2
     - RT kept its charge through a short loss of the cell, so READY
       opened an unsettled hold: AMP 27 to 108 mV off. On the ramp back
       READY also rose 0.52 to 0.63 V above what the loss left on it.
     - stuck or deaf
     - RT's leaker gated by SU, emptying RT on every power-up; SU holds
       READY's buffer input R1 low (XMRQ) until the core runs. On a 1 ms
       ramp READY still follows a cell under about 1 V.
     - ``powerup_loss`` rows of ``signoff/powerup.toml`` (``loss_ready``
       among them), CI run of 910a5c0
