Comparator release after a strong bit
=====================================

The release bench's strong step (0.25 V at DETP for 10 us, after trim) gave
a lengthening of 3.635 us at slow_cold against the row's 3.0 us. RX_N fell
1.784 us after the step began and rose 5.420 us after it ended. AMP was back
below VTH 3.717 us after the end, so the comparator took 1.703 us.

Cause
-----

While AMP is hundreds of millivolts above VTH, XM2 carries no current and
the cross-coupled XM6 pulls NB up to VBAT. At the end of the bit NB has to
come back about 0.7 V, and only XM2's share of the tail discharges it, which
stays small while AMP settles slowly towards VTH. The same happens to NA
during the dip of AMP at the start of the step, which is why the rise also
carries about 0.47 us of comparator delay.

The comparator cannot remove all of the lengthening. A comparator without
delay and with the present trip points (0.65 mV above VTH rising, 2.38 mV
below it falling, at slow_cold) would switch when AMP crosses those levels
in the same run, 1.319 us after the start and 4.076 us after the end, a
lengthening of 2.757 us. That floor is set by AMP's slow tail and the
hysteresis.

Method
------

Candidates were first run as the comparator's schematic alone, with AMP and
VTH replayed from the release bench's strong run at slow_cold (trim code 15,
scratch runs). Trip points come from a triangle of 0.2 mV/us about a fixed
VTH, at the corner's own temperature and supply and, for slow_cold, also at
27 C and 2.8 V, where the trim runs. The hysteresis was held at least three
times the rms noise at AMP of the .noise estimate at each corner (0.86, 0.94
and 1.06 mV at slow_cold, tt and fast_hot), which gives 2.58, 2.82 and 3.18
mV. The release bench column comes from the whole bench at slow_cold, with
dw_feedback and dw_comparator from their schematics and the detector and OTA
extracted.

Note that the trim code matters as much as the comparator. A change that
raises the rising trip point at 27 C and 2.8 V by a few tenths of a
millivolt can make the trim pick code 16, which lowers VTH by one 1.6 mV
step and lengthens AMP's share from 3.71 to 3.91 us.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Candidate
     - Lengthening, comparator alone (us)
     - Release bench (us, code)
     - Reason kept or dropped
   * - as merged
     - 3.641
     - 3.635, 15
     - misses the row
   * - pull-downs of 2 I_u on NA and NB, second stage halved
     - 2.900
     - 3.217, 16
     - rising trip at 27 C and 2.8 V up 0.84 mV, hysteresis 2.61 mV at slow_cold, 167 nA more at slow_cold
   * - no cross-coupled loads, 0.3 I_u pull-downs, second stage at twice the load current
     - 2.883
     - not run
     - rising trip 1.58 mV at slow_cold against 3.08 mV at 27 C and 2.8 V, so the trim does not hold at the cold corner
   * - clamp on NB, strong (reference 0.6/2 and 3/4 um, clamp 1.2/4 um)
     - 2.836
     - 3.154, 16
     - rising trip at 27 C and 2.8 V 2.99 mV against 0.87 mV
   * - clamp on NB, weak (as committed)
     - 3.082
     - 3.034, 15
     - kept, trip points within 0.1 mV of the merged design
   * - clamp on NB only while the output shows carrier (clamp 1.2/4 um)
     - 2.983
     - 2.938, 15
     - hysteresis 2.65 mV at slow_cold and 2.24 mV at tt
   * - as above with the hysteresis restored (clamp 0.6/4 um, XMH2 0.36 um)
     - 3.086
     - not run
     - hysteresis 3.08, 3.08 and 3.11 mV at slow_cold, tt and fast_hot, below 3.18 mV at fast_hot

Every candidate that stayed under 3.0 us either moved the rising trip point
between the trim's conditions and the cold corner or took the hysteresis
below three times the noise. Held to the same trip points and hysteresis,
they all landed between 2.97 and 3.1 us with the comparator alone.

The clamp kept in dw_comparator is a pMOS from NB to VSS whose gate sits two
low-density diode drops below VBAT, fed with a fifth of I_u. Under the
strong step NB stays about 0.24 V above NA instead of reaching VBAT, and the
comparator's share of the strong release falls from 1.70 to 1.11 us. The
trip points move by at most 0.15 mV at any corner, the hysteresis stays at
3.04, 3.53 and 4.31 mV at slow_cold, tt and fast_hot, and the cell draws
about 10 nA more at tt. The clamp of 0.6 um stopped the current bench's
transient at a clock edge of the correlator's standard cells (26.55 us, node
xcorr.12), while 0.3 and 1 um ran through.

Result
------

The release_strong row stays unmet at slow_cold with 3.034 us against 3.0 us
(release bench of commit e6095c2, schematic). It reads 2.405 us at tt and
1.646 us at fast_hot, and release_weak reads 1.651, 1.148 and 0.651 us at
slow_cold, tt and fast_hot. Closing it needs a shorter tail of AMP below the
stage's 0.2 V limit level, which belongs to dw_ota's sizing, or a smaller
hysteresis, which the noise at AMP does not allow.

With the stage's hold resistance and the timer's own bias in place
(failure note on the hold mode's stability) the release bench read 2.307,
2.917 and 1.600 us at tt, slow_cold and fast_hot, core extracted, with
AMP's share at slow_cold 3.70 us and the comparator's 1.04 us, and the row
is met. What moved AMP's and the comparator's shares was not traced.
