READY's edge on the drawn input nodes
=====================================

With the feedback array drawn, AMP rested 36, 23 and 40 mV from VREF at
tt, slow_cold and fast_hot (settle bench, extracted core), against 0.92 to
1.24 mV on the schematic and a limit of 10 mV. READY ran 130 um on Metal2
along the block's top and right edges, past XRP's well and ring (INP) and
across the INP drop, which gave 0.58 fF from READY to INP and 0.05 fF to
INN. The charge that READY's rising edge puts on INN or INP after the hold
switches open stays there, and 0.01 fF left unbalanced moves AMP by about
0.3 mV.

READY now runs on Metal1 from each switch's outer gate contact straight to
the block's edge and round it, at least 8 um (Magic's extraction halo) from
every INx shape but the switches themselves. Its couplings are 8.4 aF to
INN and 9.1 aF to INP. The remaining 0.48 fF from READY to AMP, about
0.29 fF of which is XSN's gate over its own well on AMP, pushes the hold
shift up: with equal couplings to INN and INP the shift at fast_hot was
0.165 mV against a limit of 0.15. The INP drop therefore sits 0.8 um nearer
XSP than the INN drop sits to XSN, which gives INP 0.6 aF more of the edge
and offsets the push through AMP, about 0.08 mV for each aF. The shift is
then 0.050 mV at tt and 0.118 mV at fast_hot, and AMP rests 1.08 and
1.41 mV from VREF (signoff sim, extracted core). Note that this balance
rests on wiring capacitance of a few attofarads, whose spread over the
metal corners was not simulated.
