Holding READY against its buffer for the operating point
=========================================================

The benches start as a power-up ends: READY and the latches are held for
the operating point with ``.ic`` and released at t = 0. Once dw_reference
drove READY through a two-inverter buffer for a 2 ns edge, with its 4 um
last stage on VBAT, the held READY was pinned against a device that was
fully on. At t = 0 it jumped as fast as that device could charge it, and
ngspice stopped on "timestep too small" 0.1 to 0.2 ns into the transient:
the settle bench at fast_hot (node DETN) and the ripple bench at fast_hot
(node READY, in the first trim trial). At ss the trim trials of the ripple
and overload-chain benches lost their operating point and fell back to a
transient one.

Two other holds were tried on scratch copies of those decks. Holding only
R1, the output of the buffer's first inverter, let the operating point at
slow_cold settle the beta multiplier in its zero-current state (RT at
0.03 V, READY never rose), so the settle bench saw no step at AMP and the
overload bench missed by 47 mV; a nodeset of RT at VBAT did not change it.
Holding READY and R1 together converged in the settle deck at every corner
but failed the trim trial at code 16 at tt.

Two causes were behind it. The strong driver went with the ripple fix: the
buffer's last stage now runs from VBF, VBAT through 2 Mohm into 2 pF, so its
edge comes from that reservoir. The trim trials still fell back at some
codes (code 8 and 15 at tt, 15 at slow_cold), and changing almost any device
of the stage moved which code failed. The start-up latch was the cause: XMRE
took R1, so holding READY left the loop of RN, R1 and XMRE free and
bistable in the operating point. XMRE takes READY again, as before the
buffer, and the benches keep ``.ic v(ready)=0``. On scratch copies of the
ripple bench's trim trials (every code of the search at slow_cold and
fast_hot, and codes 8, 15 and 16 at tt) the operating point then solved
directly. A nodeset of BP a VSG below VBAT had fixed code 15 at tt but
broken codes 8 at tt and 15 at slow_cold, and was dropped. The powerup
bench's held chain ties R1 to ground through 10 ohm rather than READY, so
that nothing draws VBF down.
