* dw_junctions
* p+ diffusions on INP and INN as drawn, in the n-well of the device that
* holds them: the pseudo-resistor's 0.34 x 0.3 um (0.102 um^2, 1.28 um) and
* the hold switch's 0.57 x 0.3 um (0.171 um^2, 1.74 um), whose drain contact
* sits further from READY's gate. Neither PSP's own
* juncap nor Magic's extraction leaks as the silicon does, so every bench of
* dw_feedback adds these from the kit's p+ to n-well diode (dpantenna).
* Their capacitance (about 0.35 fF a node) repeats that of the juncap, and beside
* Cf it lowers the stage's gain by about 0.7%.
.subckt dw_junctions INP INN AMP VREF

* XRP source and XSP drain, wells on VREF
XDRP INP VREF dpantenna l=0.34u w=0.3u
XDSP INP VREF dpantenna l=0.57u w=0.3u

* XRN and XSN drains, wells on AMP
XDRN INN AMP dpantenna l=0.34u w=0.3u
XDSN INN AMP dpantenna l=0.57u w=0.3u
.ends dw_junctions

* gmin is set by each bench (bench/gmin.inc where the femtoamperes count),
* because ngspice takes the first .options gmin of a deck for every device in
* it, the standard cells and the correlator's netlist included.
