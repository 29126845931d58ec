Strong carriers at the stage's input
====================================

Moving the n-well of the INP pseudo-resistor (XRP) from INP to VREF took its
well-to-substrate junction off the femtoampere node, but a 0.25 V step at
DETP then drove INP about 0.22 V above VREF. That forward biases XRP's p+
source against its well and opens its channel, and the overload bench at
fast_hot gave 2.73 mV against the row's 2 mV. With the stage in its rail, a
strong bit also kept RX_N low for about 5 us after the carrier had gone.

The well and an input-side limit were chosen together. Every figure below
comes from scratch runs of this branch with dw_feedback simulated from its
schematic (its layout is not redrawn yet), the OTA extracted, and the
junctions of ``cells/dw_junctions.spice`` at gmin 1e-18 (1e-15 since, see
the failure note on gmin in the power-up runs). The overload bench
models the detector by 300 kohm of rhigh, and the release bench by the
drawn detector's output impedance at the corner.

Candidates
----------

Each n-well candidate also carries the junction of the p+ diffusion or well
that it puts on INP, from the kit's nearest diode model (dantenna for the
39 um\ :sup:`2`, 31.9 um well on INP, dpantenna for a p+ diffusion).

.. list-table::
   :header-rows: 1

   * - XRP's well
     - Input limit
     - Overload at fast_hot (mV)
     - Reason kept or dropped
   * - INP
     - none
     - 309.6
     - AMP already 153 mV below VREF 25 us after READY at 70 C
   * - INP
     - 1/2 um nMOS
     - 310.1
     - the same leak, which no limit reaches
   * - VBAT
     - none
     - 0.69
     - p+ source on INP at 1.9 V of reverse bias, leaking into INP at rest
   * - VBAT
     - 1/2 um nMOS
     - 0.18
     - as above
   * - AMP
     - none
     - 1.56
     - the junction feeds AMP into the non-inverting side
   * - AMP
     - 1/2 um nMOS
     - 0.21
     - as above
   * - VREF
     - none
     - 2.73
     - misses the row
   * - VREF
     - 1/2 um nMOS
     - 0.70
     - chosen
   * - VREF
     - 2/1 um nMOS
     - 0.70
     - takes 2.5% of the -45 dBm gain at fast_hot
   * - VREF
     - 4/1 um nMOS
     - 0.68
     - takes 4.3% of the -45 dBm gain at fast_hot

The limit is an nMOS from DETP to DETN with its gate on AMP and its body on
VSS, inside dw_feedback. Once AMP is about 0.5 V above rest it sinks the
excess current of DETP into DETN, where the detector's output resistance
holds both nodes, so no charge reaches INP or INN. In the overload bench it
holds DETP minus DETN at 71 mV at slow_cold and 69 mV at fast_hot, INP
0.14 V above VREF and AMP 0.65 to 0.68 V above rest, with no ringing. At
rest its gate is 0.35 to 0.44 V above its source.

The release bench's -45 dBm step gave these gains from DETP minus DETN to
AMP. At tt and slow_cold the 1/2 um limit left the gain unchanged to four
digits (9.932 and 9.870 against 9.933 and 9.870 without it), and at
fast_hot, where the limit conducts most at rest, it cost 1.2%:

.. list-table::
   :header-rows: 1

   * - Input limit
     - Gain at -45 dBm, fast_hot
     - Strong-step lengthening at slow_cold (us)
   * - none
     - 9.867
     - 4.86
   * - 1/2 um nMOS
     - 9.747
     - 3.64
   * - 2/1 um nMOS
     - 9.622
     - 3.54
   * - 4/1 um nMOS
     - 9.441
     - 3.50

A passive clamp (anti-parallel diode-connected devices between DETP and
DETN) was not simulated. In weak inversion its current grows by e every
34 mV or so. To hold 0.1 V against a 0.25 V step through about 300 kohm
(0.5 uA) it would need about 1 uS at rest, a shunt of 1 Mohm across the
detector's 0.54 Mohm differential output, which takes a third of the
-45 dBm signal.

Release after a strong bit at slow_cold
---------------------------------------

With the limit, the release bench's strong step (0.25 V for 10 us) gives a
lengthening of 2.91 us at tt, 3.64 us at slow_cold and 1.98 us at fast_hot,
against 3.0 us. At slow_cold AMP falls from 0.67 V above rest to about
0.2 V within a microsecond, then follows the stage's linear settling with a
time constant near 0.85 us down to VTH, and the comparator adds 1.86 us at
its small overdrive, as much as for the -45 dBm step. The excursion enters
only through the logarithm of its linear part, so the wider devices above
saved under 0.15 us. Limiting AMP below its 0.2 V settling step would break
the settling row, and the stage's time constant and the comparator's delay
belong to dw_ota and dw_comparator. The row stands in the pending list with
its best figure.
