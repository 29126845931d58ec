* gmin and charge tolerance of the benches that hold the stage's femtoampere
* nodes
* ngspice puts gmin across every diode, and its default of 1 pS would pass
* 1 pA at 1 V, far above the junctions on INP and INN and the pseudo-resistors.
* At rest each of those junctions sits within about 1.5 mV of zero bias, so
* 1e-15 S passes 1.5 aA, against the 0.1 fA that moves INP by 0.1 mV. In a
* 0.25 V, 80 us overload INN's junctions to AMP see up to about 0.7 V, whose
* 0.7 fA leaves 1.5 uV at AMP. 1e-16 and 1e-18 S stopped runs on "timestep
* too small" in the junction diodes (failure note on gmin in the power-up
* runs).
* ngspice's charge tolerance of 10 fC lies far above the charge that matters
* on INP and INN (1 fC moves AMP by 26 mV), and at it the step control passed
* over the junction diodes, so that runs stopped on their time step (failure
* note on the junctions' charge tolerance); 10 aC runs through.
.options gmin=1e-15 chgtol=1e-17
