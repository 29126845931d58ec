dogwatch wake-up receiver
=========================

dogwatch is an always-on wake-up receiver hard macro for a cardiac pacemaker
SoC on IHP SG13G2. It detects an 8-bit on-off keyed wake-up code on the
403 MHz telemetry carrier at -45 dBm and 100 kb/s, and asserts ``WAKE`` when
the code set on ``CODE[7:0]`` arrives. The analog chain runs from the
lithium-iodine cell on sg13_hv devices, rhigh, rsil and cap_cmim. The
correlator and the comparator's output inverter run from the SoC's always-on
1.2 V rail. Supply ripple from the neighbouring microcontroller must never
wake the macro.

::

 RF 50 ohm -- L-match (off chip, coil Q 15) -- RFIN
                                                | cap_cmim (DC block)
 dw_reference --bias, VREF, READY--+            v
   beta multiplier                 +--> dw_detector   signal arm --+ pseudo-differential
   + start-up leg                  |    replica arm  -----------+  |
                                   |                            v  v
                                   +--> dw_feedback (Cin, Cf, pseudo-resistors, hold switches)
                                   |    + dw_ota  = baseband stage, gain 10
                                   |                            | AMP
                                   +--> dw_threshold -- VTH --> dw_comparator -- RX_N (1.2 V) --> dw_correlator --> WAKE
                                   |    5-bit rhigh string       hysteretic         800 kHz, majority of 8
                                   +---- TRIM[4:0] (1.2 V pins, level-shifted up)

Operation
---------

The beta multiplier (dw_reference) sets a unit current of 50 nA at tt that
scales as n Ut / R of rhigh, and it provides VREF and READY. A start-up leg
brings it out of its zero-current state and idles once it is up. The
detector (dw_detector) has two source followers in weak inversion. The
signal arm's gate is driven from RFIN through a cap_cmim, so its average
source voltage rises by about A^2/(4 n^2 Ut) for a gate amplitude A. The
replica arm sees no RF and cancels supply and temperature. The baseband
stage (dw_feedback around dw_ota) amplifies DETP minus DETN by Cin/Cf = 10
around VREF, with a high-pass corner designed below 20 Hz. The continuous-time
comparator (dw_comparator) has internal hysteresis and trips when AMP
exceeds VTH, which dw_threshold places above VREF by the trimmed amount. Its
output inverter on VDDL drives ``RX_N`` low while a carrier is seen.

While READY is low, the comparator's output is held low and the stage is
held at its rest: INP on VREF, and INN closed to AMP through a hold
resistance of about 25 Mohm, above whose corner Cf carries the loop as in
use, so that the held stage follows the supply ramp without ringing.
READY's timer runs only once the cell stands an input pair's headroom above
VREF, and READY rises when it has run, 117 us after the start of a 10 us
cell ramp at tt (Power-up, below). Every power-up empties the timer first,
also one that follows a short loss of the cell. An unpowered or unbiased cell side leaves RX_N reading no
carrier.

The correlator samples the synchronised RX_N at 800 kHz. It arms once it has
seen 8 consecutive idle samples after reset. The first carrier sample after
idle starts a frame, and each following group of 8 samples is decided by
majority, 5 or more carrier samples being a 1. Each decided bit is shifted
into ``BITS[7:0]`` (MSB first) with a one-cycle ``BIT_STROBE``. After 8 bits
the frame is compared with ``CODE[7:0]``, WAKE rises on a match and holds
until reset, and the correlator returns to idle. Outside a frame only the
synchroniser and the start detector are clocked. Valid codes have their
first bit set, so that no one-bit flip of a valid code matches.

.. figure:: plots/burst.png

   A -45 dBm burst of bits 1 then 0 through the whole chain at tt (burst
   bench), trimmed, with the correlator in the transient through d_cosim.

The burst bench prints the levels of the chain at the peak of the burst.

.. list-table:: Levels at -45 dBm, schematic (abdb7c1) / extracted (cc75b78)
   :header-rows: 1

   * - Node
     - tt
     - slow_cold
     - fast_hot
   * - RFIN (mV peak)
     - 23.0 / 22.5
     - 23.1 / 22.6
     - 22.8 / 22.3
   * - DETP minus DETN (mV)
     - 3.34 / 2.84
     - 3.60 / 3.14
     - 3.00 / 2.47
   * - AMP above rest (mV)
     - 24.0 / 23.4
     - 27.5 / 26.8
     - 19.0 / 18.6

The burst bench integrates with gear at reltol 1e-3, which damps the
L-match's resonance, so these levels read low. The model bench's
trapezoidal runs of the detector and stage at tt read RFIN 24.8 mV and AMP
28.5 mV for the same burst.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - RFIN
     - in
     - RF
     - carrier from the L-match, no DC
   * - VBAT, VSS
     - supply
     - cell
     - lithium-iodine cell and ground
   * - VDDL
     - supply
     - logic
     - always-on logic rail
   * - TRIM[4:0]
     - in
     - logic
     - threshold trim, static, 00000 is the highest trip point
   * - CODE[7:0]
     - in
     - logic
     - wake-up code, static, first bit set
   * - CLK
     - in
     - logic
     - 800 kHz clock
   * - RST_N
     - in
     - logic
     - asynchronous reset, active low
   * - WAKE
     - out
     - logic
     - high after the code was received, until reset
   * - BIT_STROBE
     - out
     - logic
     - one clock period for each decided bit
   * - BITS[7:0]
     - out
     - logic
     - decided bits, MSB first

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typical
     - Max
     - Unit
   * - VBAT
     - 2.0
     - 2.8
     - 2.8
     - V
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Carrier at the 50 ohm source
     - -45
     -
     -
     - dBm
   * - Carrier frequency
     -
     - 403
     -
     - MHz
   * - Bit rate, on-off keyed
     -
     - 100
     -
     - kb/s
   * - CLK
     -
     - 800
     -
     - kHz

The L-match is off chip, a series coil with Q 15 and a shunt capacitor. It is
tuned once on the extracted input at tt (174.3 kohm in parallel with
24.3 fF) and kept at every corner, as a board would be. The benches use
279.2 nH with 47.1 ohm of coil loss and 534.3 fF.

The sign-off corners are these.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rhigh, rsil, cap_cmim
     - VBAT (V)
     - VDDL (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 2.8
     - 1.2
     - 27
   * - slow_cold
     - ss
     - wcs
     - 2.0
     - 1.08
     - 0
   * - fast_hot
     - ff
     - bcs
     - 2.8
     - 1.32
     - 70

Each block's shortest bench and the whole chain's power-up also ran once at
the four crossings of these ranges with the core extracted, on commit
6ef2b90, and every row was met there (Crossings, section Rows). They were
not run again on commit 910a5c0, whose XMRQ changes READY's buffer during
every power-up.

Performance
-----------

Every figure below comes from ``signoff run signoff/dogwatch.toml`` in the
CI run of commit 910a5c0, which ended SIGNOFF PASS: every row was met but two
stretch rows, and every planted fault was caught. The two stretch rows are
listed in ``signoff/pending``. An extracted figure has dw_detector, dw_feedback and
dw_ota extracted (capacitance only) and dw_reference, dw_threshold and
dw_comparator simulated from their schematics. The startup and threshold
benches hold no drawn block, so their figures are schematic. A model
figure comes from the real-number model of the chain, built at each corner
by the model bench from runs of the extracted core. The first version's
figures are in the same tables of the CI runs of commits abdb7c1
(schematic) and cc75b78 and 0b225c4 (extracted).

.. list-table:: Rows of the specification (CI run of 910a5c0)
   :header-rows: 1
   :widths: 30 8 12 14 14 14

   * - Row
     - Limit
     - Source
     - tt
     - slow_cold
     - fast_hot
   * - -45 dBm burst of bits 1 then 0 after trim, bit errors
     - 0
     - extracted
     - 0
     - 0
     - 0
   * - Wake code wakes and its eight one-bit flips do not at -45 dBm, trials in error
     - 0
     - model
     - 0
     - 0
     - 0
   * - Comparator toggles under 50 mV, 100 kHz square ripple on VBAT, no RF
     - 0
     - extracted
     - 0
     - 0
     - 0
   * - Settling to 1% of a 0.2 V output step into the comparator (us)
     - 5 max
     - extracted
     - 2.81
     - 4.09
     - 1.73
   * - Phase margin of the baseband stage (deg)
     - 60 min
     - extracted
     - 86.4
     - 88.4
     - 82.8
   * - Reference current within 5% of final after a 10 us ramp, dw_reference alone with mirror loads (us)
     - 50 max
     - schematic
     - 20.8
     - 32.8
     - 17.7
   * - Rising trip point against target after trim, worst of 20 mismatch samples, each powered up first (mV)
     - 1.5 max
     - extracted
     - 0.84 (sample 8)
     -
     -
   * - Trip point sigma before trim (mV, printed)
     - 
     - extracted
     - 3.83
     -
     -
   * - Current from both rails at 2.8 V and 27 C (uA)
     - 6 max
     - extracted
     - 2.70
     -
     -
   * - Model against extracted transistors, baseband amplitude of a -45 dBm single-bit burst (dB)
     - 1 max
     - model
     - 0.25
     - 0.18
     - 0.32
   * - Sensitivity, lowest RF level that wakes (dBm, stretch)
     - -50
     - model
     - -51
     - -51
     - -50
   * - Supply rejection at 100 kHz, VBAT to AMP minus VTH (dB, stretch)
     - 40 min
     - extracted
     - 34.0
     - 33.4
     - 37.1
   * - Noise at AMP, a .noise estimate (mV rms, stretch)
     - 1 max
     - extracted
     - 0.91
     - 0.83
     - 1.04
   * - Self-checking correlator bench around the model, failed checks
     - 0
     - logic
     - 0
     -
     -
   * - Outputs unknown after reset in Icarus
     - 0
     - logic
     - 0
     -
     -
   * - Worst setup slack of the routed correlator, slow and fast with 5% derate (ns)
     - 0 min
     - flow
     - 998.75
     -
     -
   * - Worst hold slack of the routed correlator, slow and fast with 5% derate (ns)
     - 0 min
     - flow
     - 0.117
     -
     -
   * - Detailed-route violations of the correlator
     - 0
     - flow
     - 0
     -
     -

The stretch rows of supply rejection and of noise at fast_hot are missed,
and the sign-off lists them as open. The current and the trim rows
are specified at tt alone. Logic and flow rows have no process corner, since
the flow script times the slow and fast libraries itself.

The project holds the design to further rows of its own.

.. list-table:: Design rows (CI run of 910a5c0)
   :header-rows: 1
   :widths: 34 8 12 14 14 14

   * - Row
     - Limit
     - Source
     - tt
     - slow_cold
     - fast_hot
   * - VTH minus the peak of AMP under the 50 mV ripple (mV)
     - 2 min
     - extracted
     - 5.81
     - 6.07
     - 5.88
   * - Comparator toggles with the ripple doubled to 100 mV
     - 0
     - extracted
     - 0
     - 0
     - 0
   * - AMP 20 us after READY rises against READY held low, whole chain (mV)
     - 0.15
     - extracted
     - 0.014
     - 0.004
     - 0.013
   * - The same with 1 aF more from READY to INN or to INP, the worse (mV)
     - 0.15
     - extracted
     - 0.086
     - 0.051
     - 0.091
   * - Signed trim error plus the same sample's signed hold shift, worst of 20 samples (mV)
     - 1.5
     - extracted
     - 0.95 (sample 8)
     -
     -
   * - AMP from rest 0.5 ms after a 0.25 V, 80 us overload step at DETP (mV)
     - 2
     - extracted
     - 0.053
     - 0.001
     - 0.677
   * - RX_N release minus rise delay, 10 us step of the -45 dBm size at DETP (us)
     - 3.0
     - extracted
     - 1.21
     - 1.75
     - 0.71
   * - RX_N release minus rise delay, 0.25 V, 10 us step at DETP (us)
     - 3.0
     - extracted
     - 2.31
     - 2.92
     - 1.60
   * - Input resistance at 403 MHz (kohm)
     - 50 min
     - extracted
     - 173
     - 193
     - 150
   * - Share of RFIN at the signal gate
     - 0.9 min
     - extracted
     - 0.934
     - 0.942
     - 0.923
   * - Largest threshold step between adjacent codes (mV)
     - 2
     - schematic
     - 1.61
     - 1.65
     - 1.60
   * - Largest threshold step over 20 mismatch samples, mean plus 3 sigma (mV)
     - 2
     - schematic
     - 1.81
     -
     -
   * - False wakes during a supply ramp, CODE 0xFF / 0xF0
     - 0
     - extracted
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Carrier seen after a supply ramp at TRIM 00000, CODE 0xFF / 0xF0
     - 0
     - extracted
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Cell up first and VDDL later, false wakes and carrier seen
     - 0
     - extracted
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - AMP minus VREF 36 to 40 us after READY, junctions on INP and INN included (mV)
     - 10
     - extracted
     - 0.25
     - 0.19
     - 0.39
   * - AMP minus VREF 20 us after READY in the trim bench's power-up, worst of 20 samples (mV)
     - 10
     - extracted
     - 3.35 (sample 3)
     -
     -
   * - Carrier seen in the same power-ups at TRIM 00000
     - 0
     - extracted
     - 0
     -
     -

Whether the chain still
wakes 0.5 ms after a -20 dBm, 80 us overload is not recorded yet, because the run needs reltol 1e-5 and about 8 hours of one
core a corner. The stage-level overload row above is met. A run of the
burst bench's chain at -20 dBm (tt, core extracted, reltol 1e-4) on the
first version, without the input limit, decided bits 1 then 0 correctly, with AMP at the rail 1.90 V above rest and RX_N released
5.4 us after the carrier ended.

Power-up
--------

``signoff run signoff/powerup.toml`` powers the whole chain up from 0 V,
core extracted, with VDDL up, TRIM 00000, the RF port terminated through
the L-match and no RF, at the three corners and at the two crossings that
the specification names for the block benches: ss, 0 C, 2.0 V with passives
bcs (slow_cold_rc_fast), and ff, 70 C, 2.0 V with passives bcs
(fast_hot_low_supply). The cell ramps from 0 V to the corner's supply in
10 us, or in 1 ms. Its figures come from the CI run of 910a5c0, in
which this configuration ended SIGNOFF PASS. The trim bench's 20 samples at tt are each powered up
the same way before their trim (design rows above).

.. list-table:: Power-up rows, extracted (CI run of 910a5c0)
   :header-rows: 1
   :widths: 34 8 10 10 10 14 14

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - slow_cold_rc_fast
     - fast_hot_low_supply
   * - Phase margin of the stage while READY holds it (deg)
     - 60 min
     - 67.1
     - 63.6
     - 70.3
     - 67.7
     - 69.9
   * - AMP minus VREF 20 us after READY, 10 us ramp (mV)
     - 10
     - 0.27
     - 0.19
     - 0.43
     - 0.24
     - 0.40
   * - The same, worst of 8 mismatch samples (mV)
     - 10
     -
     - 3.17 (sample 3)
     - 3.68 (sample 3)
     -
     -
   * - AMP minus VREF 20 us after READY, 1 ms ramp (mV)
     - 10
     - 0.63
     - 0.23
     - 0.78
     -
     -
   * - RX_N shows carrier at TRIM 00000, every run above
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - READY after the start of the 10 us ramp (us, printed)
     -
     - 117
     - 200
     - 64
     - 108
     - 66
   * - VBAT when READY rises on the 1 ms ramp (V, printed)
     -
     - 1.89
     - 2.00
     - 1.73
     -
     -
   * - AMP minus VREF 0.15 ms after the 1 ms ramp ends (mV, printed)
     -
     - -6.9
     - -0.2
     - -8.6
     -
     -

READY rises once the cell stands an input pair's headroom above VREF and
the timer has then run, so on the 1 ms ramp at tt and fast_hot it rises
before the cell has reached its supply. VREF still climbs with the cell after that, and the
stage's high-pass, whose corner is below 20 Hz, brings AMP back to VREF
over seconds. Until then a part powered up on a slow ramp at fast_hot
needs up to 8.6 mV more signal to trip, 0.86 mV at DETP.

The same configuration loses the cell at rest: it falls to 0 V in 1 us,
stays there for 10 us or 1 ms and ramps back in 10 us, with TRIM 15, the
RF port terminated and no RF, at the three corners. RT's leaker in
dw_reference takes its gate from the start-up leg's SU, which is high until
the core runs and rises with every cell ramp, so each power-up empties
READY's timer, whatever charge the loss left on it, and READY waits the
timer's whole run from the core's start (failure note on READY after a loss
of the cell).

.. list-table:: Loss of the cell, extracted (CI run of 910a5c0), 10 us / 1 ms at 0 V
   :header-rows: 1
   :widths: 40 8 14 14 14

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - AMP minus VREF 20 us after READY (mV)
     - 10
     - 0.27 / 0.27
     - 0.19 / 0.19
     - 0.43 / 0.43
   * - AMP minus VREF 0.5 ms after the cell is back (mV)
     - 10
     - 0.24 / 0.24
     - 0.19 / 0.19
     - 0.43 / 0.43
   * - RX_N shows carrier at TRIM 15 after the cell is back
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - READY's rise on the ramp back, over what the loss left on it (mV)
     - 100
     - 35.5 / 28.4
     - 21.4 / 32.1
     - 64.5 / 21.6
   * - READY after the cell is back (us, printed)
     -
     - 106 / 109
     - 183 / 193
     - 54 / 55

While the cell ramps back after a loss, the start-up leg's SU holds READY
low until the core runs: XMRQ in dw_reference pulls READY's buffer input
R1 low while SU is high. On a 1 ms ramp after a loss (scratch runs, not
rows) READY still follows the cell while it is under about 1 V, before SU
turns that hold on; the stage is then held for the timer's whole run.

Baseband stage
--------------

The stage is a two-stage Miller OTA with RC compensation inside an
AC-coupled capacitive feedback network of gain 10. It was sized by gm/ID at
slow_cold, where every time constant is about 1.46 times longer than at tt,
for the least current that settles within 4.3 us there. Its settling and
phase margin are in the rows above.

INP and INN are held only by the pseudo-resistors, which pass femtoamperes,
so no n-well sits on either node, and the p+ diffusions that remain on them
rest within a few millivolts of zero bias. Every bench that holds the stage
adds the kit's p+ to n-well diode at the drawn area and perimeter of each
of these diffusions and runs at a gmin of 1e-15 S, because neither the MOS
model nor the extraction gives them their leakage.

An input-side limit (an nMOS from DETP to DETN with its gate on AMP) sinks
the detector's excess current once AMP is about 0.5 V above rest. A strong
carrier then leaves AMP off its rail and INP within 0.14 V of VREF, which
keeps the INP pseudo-resistor's source from forward bias and shortens the
release after a strong bit. At rest the limit takes about 1% of the
-45 dBm signal at fast_hot.

The hold switches tie INP to VREF and close INN to AMP until READY rises,
INN's through a hold resistance of two long pMOS channels with their gates
on VSS, about 25 Mohm. Above its corner of about 10 kHz Cf carries the
hold loop as in use, so the held stage keeps a phase margin of 63.6 to
70.3 degrees (Power-up, above). INN carries a copy of the INP pseudo-resistor's
gate load, so that both input nodes have the same capacitance and the
switches' charge moves them alike. AMP is loaded by three unit capacitors
to VSS against READY's edge, and the node between the hold resistance and
the INN switch by three more, which take the charge that READY's edge
drives into it. The
drawn switches are shielded from READY (no extracted capacitance from
READY to INN or INP), and the shift that READY leaves at AMP is judged
together with the trim error of the same mismatch sample, since it decays
after the trim over seconds.

.. figure:: plots/stage.png

   The settle bench's 20 mV steps at DETP through the detector's output
   resistance, and the loop gain of the loop bench (Tian's double
   injection at the amplifier output), at the three corners.

Threshold and trim
------------------

VTH is set by a current through a tapped rhigh string referred to VREF.
The string current mixes a share from the beta multiplier with a share
that falls with temperature, so that the step does not grow from 0 to
70 C. TRIM = 00000, the SoC's reset value, selects the highest trip point,
so that an untrimmed part is quiet, and each higher code lowers it by one
step.

.. figure:: plots/threshold.png

   VTH minus VREF at each trim code (threshold bench), the mean over the
   last quarter of each 16 us code slot, as the bench measures it.

The production trim binary-searches the code at 27 C and 2.8 V. Each trial
holds the part at one code and applies, at the amplifier input through the
detector's output resistance, the baseband step that a threshold-level
burst makes there (target over gain, plus half a code step). The trial
counts as a trip when RX_N is below half of VDDL at the end of its window,
so that a glitch that recovers is no trip. The search looks for the lowest
code that trips.

#. Apply code 0. If it trips, the result is code 0.
#. For each bit from TRIM4 down to TRIM0, apply the code found so far with
   that bit set, and keep the bit when the comparator stays quiet.
#. The result is the code found plus one. A part that stays quiet at
   code 31 fails the trim.

The search takes at most six trials. It is one-sided, so the half step in
the trial centres the result, and the error stays within half a step plus
noise. ``trim/trim.tcl`` holds the search and ``trim/sim.tcl`` its trials in
simulation.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Rising trip point target above rest
     - 7 mV
   * - Stage gain used by the trim
     - 10
   * - Code step
     - 1.6 mV
   * - Step applied at DETP in each trial
     - 0.78 mV
   * - Code of the untrimmed trip point in the trim bench
     - 14
   * - Detector output resistance in the simulated trial
     - 260 kohm
   * - Trial timing in simulation
     - step 10 us after READY is released, judged 20 us later

Every bench that needs a trimmed part runs the search at its own process
corner, then moves to its corner's temperature and supply.

.. figure:: plots/trim.png

   Rising trip point against the target for each mismatch sample of the
   trim bench at tt: at the nominal code before trim (signed), and after
   trim (the figure of the trim row, absolute).

At code 14 the untrimmed trip point lay 2.67 mV above the 7 mV target on
average over the 20 samples of the CI run of 910a5c0, and the trimmed codes
ran from 12 to 20, most from 13 to 16. The trim range of 31 codes covers that
offset with margin on both sides, so the nominal code of the plan was left
as it is.

Model
-----

A real-number SystemVerilog model of the chain takes detector gain,
settling, threshold, hysteresis and supply rejection from block simulations
at the same corner. It runs full wake codes and sensitivity sweeps with the
real correlator in Icarus, and its baseband amplitude is compared with the
extracted transistors for a single-bit burst.

The model bench takes every parameter from simulations that it runs at its
own corner with the core extracted, and prints them.

.. list-table:: Model parameters (model bench, CI of 0b225c4)
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - trim code
     - 16
     - 16
     - 16
   * - RFIN over the source's open-circuit peak
     - 6.976
     - 7.007
     - 6.924
   * - detector gain k (1/V)
     - 4.889
     - 5.527
     - 3.946
   * - detector knee (mV)
     - 117.6
     - 105.9
     - 141.0
   * - detector output pole (ns)
     - 130
     - 186
     - 85
   * - stage gain
     - 10.05
     - 10.03
     - 9.97
   * - settling time constant, up / down (us)
     - 0.574 / 0.565
     - 0.804 / 0.791
     - 0.368 / 0.380
   * - slew rate, up / down (V/us)
     - 0.61 / 2.13
     - 0.31 / 0.96
     - 1.37 / 3.44
   * - swing of AMP above rest (mV)
     - 1900
     - 1074
     - 1909
   * - high-pass corner (Hz)
     - below 0.0808
     - 0.154
     - 4.38
   * - rising trip point above rest (mV)
     - 6.70
     - 6.78
     - 6.75
   * - hysteresis (mV)
     - 3.01
     - 2.62
     - 3.80
   * - comparator delay, rise / fall (us)
     - 0.44 / 1.08
     - 0.53 / 1.45
     - 0.31 / 0.68
   * - supply rejection at 100 kHz (dB)
     - 34.5
     - 33.2
     - 37.8
   * - noise at AMP, a .noise estimate (mV rms)
     - 0.94
     - 0.86
     - 1.06
   * - AMP for a -45 dBm bit, transistors / model (mV)
     - 28.5 / 29.6
     - 32.5 / 33.5
     - 22.6 / 23.5

The detector's gain and knee come from a sweep from -51 to -27 dBm with
short carriers, the stage's figures from steps of 2.5 mV and 0.25 V at DETP
through the detector's output resistance, the trip point and hysteresis
from a ramp after the production trim, and the noise from the noise bench
(a .noise estimate). At tt the high-pass corner lies below what a 2 ms run
resolves, so the model takes that bound. The model clips AMP at the
stage's swing but leaves out the pseudo-resistors' fast recovery after a
strong carrier.

.. figure:: plots/agreement.png

   AMP above its rest for a -45 dBm single-bit burst, model against
   transistors, at the three corners (model bench).

.. figure:: plots/wake_rate.png

   Share of trials that woke with the right code against RF level, on the
   model, at the three corners (model bench).

Correlator
----------

The correlator is synthesised and routed by the kit's OpenROAD flow
(``flow/run.tcl``) with the slow and fast Liberty corners, a 5% derate and
the 800 kHz clock, and its library clock gate is kept. In the CI run of
0b225c4 it held 194 standard cells in 2947 um^2 besides the fill
cells, on a 150 um die. Its bench around the model drives RX_N from the
chain model at -45 and -20 dBm through every check of wake codes, one-bit
flips, ten clock phases, stretched tails, idle periods and a reset within
a frame, and its reset test fails on any unknown output.

Current by block
----------------

The current bench gives 2.70 uA from both rails at tt with the core
extracted (2.20 uA from the cell and 0.50 uA from VDDL, CI run of commit
910a5c0). It runs at a gmin of 1e-10 S, whose current adds to the figure,
so the figure is an upper bound. The block figures
come from hand runs of each block's schematic at tt, dw_reference's after
the timer's own bias of commit 7dd9512. The detector ran with
an ideal 50 nA bias in place of dw_reference, and the correlator as its gate
netlist on the kit's transistors with the clock running. These runs predate
the output diode of dw_ota, whose current is taken from the sizing and was
not run on its own. The comparator's figure adds the 10 nA of its clamp,
from two scratch runs of the current bench with and without it. The block
figures add up to 2.29 uA, and the difference from the bench has not been
traced.

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
   * - dw_reference
     - 0.36 uA
   * - dw_detector
     - 0.30 uA
   * - dw_feedback
     - none
   * - dw_ota
     - 1.10 uA, and about 0.05 uA in its output source's diode
   * - dw_threshold
     - 0.20 uA
   * - dw_comparator
     - 0.17 uA
   * - dw_correlator
     - 0.11 uA from VDDL, idle

Layout
------

dw_detector, dw_feedback and dw_ota are drawn, each by a Magic Tcl script
in ``layout/`` from the kit's device generators, and every bench simulates
their extracted layout. Each has its own analog sign-off, which passed with
DRC and LVS clean in the CI run of commit 910a5c0. The kit's KLayout
antenna deck runs on each of them as a row of that sign-off, and found no
violation; no density deck runs on these cells. dw_reference,
dw_threshold and dw_comparator are not drawn yet, and the correlator is
routed on its own by the flow bench, not yet joined to the analog layout.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Block
     - Area (um^2)
     - Matching
   * - dw_detector
     - 2250
     - arm transistors as four 4/1 um fingers A B B A between two dummies,
       current sinks likewise, the two coupling capacitors mirrored side by
       side between dummy plates with both gates on the upper plates, the
       two 96 um gate resistors as nine mirrored strips each between dummy
       strips, VSS bars between BN and the equal DETP and DETN bars
   * - dw_feedback
     - 5947
     - 22 unit capacitors of 5 um (ten Cin and one Cf a side) in a 3 x 8
       core inside a ring of 26 dummies on VREF, the P half the mirror image
       of the N half, Cf point-symmetric about the Cin centre, the inputs
       side by side on the edge that faces dw_ota, READY outside the ring
       and shielded from INN and INP at the hold switches, the hold
       resistance as two 50 um channels in the hold switches' n-well
   * - dw_ota
     - 2591
     - input pair as ten 3.33 um fingers D A A B B B B A A D in one n-well,
       load mirror as six rows D A B B A D, the output mirror and its five
       0.4 um fingers as ten rows on one centroid, the 112.6 um zero
       resistor as eight strips in series

.. list-table:: Rows of each drawn block, extracted (CI run of 910a5c0)
   :header-rows: 1

   * - Block
     - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - dw_detector
     - share of RFIN at the signal gate, 403 MHz
     - 0.9 min
     - 0.934
     - 0.941
     - 0.926
   * - dw_feedback
     - closed-loop gain Cin over Cf against 10 (%)
     - 2
     - 1.64
     - 1.51
     - 1.83
   * - dw_feedback
     - READY to INN and to INP in the extracted layout (aF)
     - 0.5
     - 0.000 and 0.000
     -
     -
   * - dw_ota
     - open-loop gain at 1 Hz (dB)
     - 66 min
     - 103.0
     - 103.7
     - 101.4
   * - dw_detector, dw_feedback, dw_ota
     - largest distance from N+ to a substrate tie, LU.b (um)
     - 20
     - 6.84, 3.00 and 4.50
     -
     -
   * - dw_detector, dw_feedback, dw_ota
     - pairs of shapes closer than the wide-metal space allows
     - 0
     - 0
     -
     -
   * - dw_detector, dw_feedback, dw_ota
     - violations of the kit's antenna deck
     - 0
     - 0
     -
     -
