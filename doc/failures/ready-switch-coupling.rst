READY at the hold switches
==========================

The first redraw of dw_feedback kept READY outside the VREF ring of dummy
capacitors, more than 8 um (Magic's side halo) from every INN and INP shape
but the hold switches, and still extracted 7.20 aF from READY to INN and
8.19 aF to INP (coupling bench, layout of commit 374d9fb) against the
0.5 aF of the rows. Most of it was the switch from the kit's generator.
Its gate contact strip runs along the whole 2 um gate, and the gate poly
ends 0.11 um from the drain contact and its Metal1. Magic counts the fringe
from the poly edge and from the READY strip onto the INx Metal1 beside
them. A lone switch drawn by hand in scratch extractions, with the gate
contacted once at its source end, gave these figures between gate and
drain:

==========================================  ==============
Lone 0.3/2 um switch                        Gate to drain
==========================================  ==============
drain contact 0.11 um from the gate         9.6 aF
drain contact 0.4 um from the gate          6.6 aF
drain contact 0.8 um from the gate          3.9 aF
contact 0.34 um out, Metal1 shield between  0
==========================================  ==============

The shield is a 0.16 um Metal1 strip that overlaps the gate edge by
0.05 um and stays 0.18 um from the drain contact's Metal1. It sits on the
switch's well net (AMP for XSN, VREF for XSP), so that the READY fringe
ends on a node that holds the switch anyway.

Attempts
--------

Each attempt was extracted with ``signoff extract`` on this branch, and
the figures are the coupling bench's (extracted).

.. list-table::
   :header-rows: 1

   * - Attempt
     - READY to INN (aF)
     - READY to INP (aF)
     - p+ on each of INN and INP
     - Other cost
   * - 1. Switch and pseudo-resistor on one diffusion, sharing the INx
       contact, switch gate contacted at its source end, shield
     - 0.000
     - 7.91
     - one diffusion, 0.183 um\ :sup:`2`, 1.82 um
     - none found
   * - 2. As 1, with the pseudo-resistor on a diffusion of its own, its
       gate 8.69 um from the switch gate
     - 0.000
     - 0.000
     - 0.171 um\ :sup:`2` and 1.74 um (switch drain), 0.102 um\ :sup:`2`
       and 1.28 um (pseudo-resistor)
     - AMP to INN 1.36 fF, gain error 2.24 to 2.68%
   * - 3. As 2, the drain join lifted 1.45 um above the wells, each well
       split in two
     - 0.000
     - 0.000
     - as 2
     - AMP to INN 1.02 fF, gain error 1.53 to 1.83%

In attempt 1 XRP's gate, which is INP, faced XSP's gate across the shared
diffusion at 0.61 um. Magic's poly sidewall term counts the two 0.18 um end
caps there, and the Metal1 shield does not cover poly. XRN's gate is AMP,
so INN read zero. Beyond the 8 um halo no term is left, which attempt 2
gives. The join of the two INx drains then ran over the n-well on AMP, and
the fringe of that Metal1 onto the well added 0.3 fF to Cf, so the gain row
failed at every corner (``signoff run signoff/dw_feedback.toml``). Attempt 3
is drawn. Its gain errors are the dw_feedback configuration's at
slow_cold, tt and fast_hot. The longer switch drain alone costs 0.19% of
gain at tt (scratch run of the feedback bench with the switch drain given
as 0.102 um\ :sup:`2` and 1.28 um).

The p+ on each input node grows from 0.204 to 0.273 um\ :sup:`2` and from
2.56 to 3.02 um of perimeter. The diodes of the benches model the switch
drain as drawn only once XDSN and XDSP are given l=0.57u.

INP above INN in the first redraw
---------------------------------

The first redraw read 1 aF more on INP than on INN although the halves
were mirror images. XRP's gate and its contact strip are INP, while XRN's
are AMP, and they faced XSP's gate about 5 um away. With the Metal1 from
XRP's gate to INP cut in a scratch copy of that layout, Magic gave 7.21 aF
on INP against 7.20 aF on INN. The difference came from the circuit, not
the wiring, and it is gone once XRP's gate is beyond the halo.

The drawing was changed after attempt 3 to bring the gain error back under
its limit: the drain join now sits 2.25 um above the wells and a VREF strip
covers AMP's wire from XCFN, which gives 0.948 fF from AMP to INN (failure
note on the junctions' capacitance beside Cf).
