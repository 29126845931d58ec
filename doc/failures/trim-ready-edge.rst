READY's slow edge in the held decks
==================================

The trim trials start from an operating point with READY held low by
``.ic`` and release it at t = 0. In that operating point the held READY
also pulls down VBF, the 2 pF reservoir of READY's last stage, through the
stage's pMOS, which is on. At t = 0 READY then rises with the reservoir's
recharge through 2 Mohm, about 4 us, and not with the 2 ns edge that it has
after a power-up. The hold switches open on that slow edge, where their
charge is shared unevenly (see the note on hold-switch charge). In a scratch
stage deck at tt without mismatch (schematic, cells of commit c42b2f0),
AMP minus VREF 20 us after the release stood -0.889 mV from the same deck
with READY held, against -0.168 mV with VBF charged. The trim absorbed
this shift of the bench alone, so the trip error in use could not be taken
from it.

Every held bench now starts VBF charged (``v(xref.vbf)={vdd}`` in the
``.ic`` of ``bench::held_latches``, and in the settle and overload decks),
so that READY opens the switches with its own edge. The trim decks took it
first, and the held operating point converged in every run of the 20
samples at tt there.
