READY at the hold switches
==========================

The redrawn dw_feedback keeps READY outside the VREF ring of dummy
capacitors, more than 8 um (Magic's extraction halo) from every INN and INP
shape except the hold switches, and the tuned 0.6 aF imbalance is gone. The
extracted netlist still gives 7.20 aF from READY to INN and 8.19 aF to INP
(coupling bench in the dw_feedback configuration, layout of commit 374d9fb),
against the 0.5 aF that the rows allow.

Most of it is the switch itself. A lone 0.3/2 um sg13_hv_pmos from the
kit's generator, with its gate contact on the far side and no other wiring,
extracts 5.9 aF between gate and drain, because the gate poly runs 0.11 um
from the drain contact and its Metal1. Moving READY's approach from beside
the switch to straight below it left both figures unchanged. A switch drawn
by hand with the drain contact 0.4 um and 0.8 um further from the gate
extracted 3.5 and 2.1 aF, at two and three times the drain junction area on
the femtoampere node. All of these are scratch extractions with Magic in the
same style as signoff's.

The rows stay at 0.5 aF and are listed in `signoff/pending`. Reaching them
needs a change at the switches (the hold-switch circuit), not in the wiring.
The INP figure is 1 aF above the INN one although the two halves are drawn
as mirror images; the cause was not found.
