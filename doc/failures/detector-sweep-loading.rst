Detector sweep under a settling stage
=====================================

A first detector sweep for the model ran the detector with the stage
attached. While the stage settles, DETN follows INN through Cin and
DETP minus DETN crept by about 8%, and with the hold switches closed VREF
rang for microseconds. The sweep now loads the detector with the stage's
input capacitors to ground, as the detector's own bench does. At the
-45 dBm plateau the running chain still leaves DETN 0.13 mV (4%) higher
than the sweep, which is most of the 0.3 dB between the model and the
extracted transistors.
