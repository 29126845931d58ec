Loop bench operating point at fast_hot
======================================

At fast_hot the loop bench's operating point failed in Newton, gmin stepping
and source stepping, and ngspice fell back to a transient operating point.
A hand run of the same deck on the schematic showed what that state was.
READY of dw_reference was still at 0 V, AMP sat at 2.45 V against VREF at
0.92 V, and INN and INP stood near 0.71 V. The phase margin of 94.1 degrees
that CI printed there was therefore taken with the amplifier's output at the
rail.

The 100 Gohm noiseless paths across the pseudo-resistors were the cause.
Hand runs at fast_hot with 1 Gohm and 10 Gohm converged directly and agreed
on every node to within a few microvolts (AMP 0.8918 V, INN 0.8918 V, INP
0.8922 V, VREF 0.8922 V). A nodeset of every node taken from the 10 Gohm
solution did not help the 100 Gohm deck, which still fell back.

The loop bench now uses 10 Gohm paths, which stay 1000 times the impedance
of Cf at the unity-gain frequency. Its READY comes from dw_reference. A
transient from the held power-up state runs first, and the bench prints
``op_shift_mv``, the difference of AMP minus VREF between the operating
point and the state that the stage reached by itself 30 us after READY.
Run with ``signoff sim signoff/dogwatch.toml loop noise --corner
tt,slow_cold,fast_hot`` on the schematic, no log had a fallback.

The deck also held the comparator's latch at its idle state with a
nodeset. That was a forced value, so it was removed. The operating point
is then found by dynamic gmin stepping at every corner, and every figure
below stayed the same to the last printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - phase_margin_deg
     - 96.05
     - 98.18
     - 92.59
   * - unity_gain_khz
     - 325.5
     - 230.3
     - 490.4
   * - op_shift_mv
     - 0.014
     - 0.029
     - 0.050

With the merged repairs of dw_feedback and dw_reference the loop bench fell
back again at fast_hot and slow_cold, and three causes were found on scratch
copies of the deck. The 10 Gohm paths no longer converged at fast_hot with
the turned INP pseudo-resistor and the paired hold switches; 1 Gohm does,
still 100 times the impedance of Cf at the unity-gain frequency.
dw_comparator, the deck's load, brought its hysteresis latch and READY gate
into an operating point that has no ``.ic``; the deck now loads AMP with the
comparator's input capacitance, as the noise bench does. And dw_reference's
timer leaker XMRL (4/0.45 um) leaked at fast_hot as much as the timer's
charging current, so RT had a second DC rest at 0.2 to 0.5 V with READY
low, which the operating point found; XMRL is now 1/2 um. The figures of
``signoff sim signoff/dogwatch.toml loop --corner CORNER`` after these
changes: phase margin 95.8, 97.4 and 92.6 degrees and op_shift_mv 0.33,
0.40 and 0.41 at tt, slow_cold and fast_hot, with no fallback in any log.

The hold switches then went from 2 um pairs to one 2 um device a side (see
the note on the trim operating point), and in the CI run of commit 37ac036
the loop bench's operating point at fast_hot, and the noise bench's at tt
and fast_hot, fell back again with READY low. Nodesets of RT at VBAT, and of
RT, RN and READY together, on copies of those decks did not help. This is
open and listed as pending.

Fix, after the single switches. Nodesets of a few named nodes are not
enough; a nodeset of every node, taken from the end of a 30 us transient of
the same circuit from the held power-up state, made Newton converge in its
first attempt, with no gmin or source stepping, at fast_hot (tried first on a
copy of the loop deck). The loop and noise benches now run through
``bench/settled_op.tcl``: it runs the deck's circuit for 30 us from READY
held at 0 and released at t = 0, writes every node's end voltage as a
``.nodeset`` of the deck's own run, and fails the bench when that run's
operating point still falls back to a transient one or has READY below half
the supply. A nodeset is only Newton's first guess, so the operating point
is the circuit's own. ``signoff sim signoff/dogwatch.toml loop noise
--corner CORNER`` on the schematic, at tt, slow_cold and fast_hot: phase
margin 95.9, 97.5 and 92.7 degrees, unity gain 327, 231 and 494 kHz,
op_shift_mv 0.31, 0.38 and 0.38, READY 2.8, 2.0 and 2.8 V at the operating
point, noise 0.94, 0.86 and 1.06 mV rms. The noise figure at tt was 0.47 mV
before: that came from the fallback's state with READY low, the hold
switches closed.
