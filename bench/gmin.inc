* gmin of the benches that hold the stage's femtoampere nodes
* ngspice puts gmin across every diode, and its default of 1 pS would pass
* 1 pA at 1 V, far above the junctions on INP and INN and the pseudo-resistors.
* At rest each of those junctions sits within about 1.5 mV of zero bias, and
* in a 0.25 V overload the input limit holds INP within 0.14 V of VREF, so
* 1e-16 S passes at most 14 aA, a seventh of the 0.1 fA that moves INP by
* 0.1 mV, and 0.15 aA at rest. 1e-18 S stopped two power-up runs on
* "timestep too small" in the junction diodes (failure note on gmin in the
* power-up runs).
.options gmin=1e-16
