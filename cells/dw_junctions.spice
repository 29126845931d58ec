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

* ngspice puts gmin across every diode, and its default of 1 pS would pass
* 1 pA at 1 V, far above these junctions and the pseudo-resistors. At rest
* each junction sits within about 1.5 mV of zero bias, and in a 0.25 V
* overload the input limit holds INP within 0.14 V of VREF, so 1e-16 S
* passes at most 14 aA, a seventh of the 0.1 fA that moves INP by 0.1 mV,
* and 0.15 aA at rest. 1e-18 S stopped two power-up benches on "timestep
* too small" in these diodes (failure note on gmin in the power-up runs).
.options gmin=1e-16
