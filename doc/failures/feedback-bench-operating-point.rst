Operating point of the feedback block on its own
================================================

``bench/feedback.sp`` first gave a gain of 5.4 on the P side at tt and 9.9
at fast_hot. On the block alone INN and INP have no DC path but the
pseudo-resistors, whose currents are of the order of ngspice's gmin, so the
operating point put INP 0.4 V below VREF, where XRP conducts and shunts
Cf. The bench now gives each input node the 1 Gohm DC path that the loop
and noise benches use and measures at 100 kHz, where that 1 nS is in
quadrature with Cf's 24 nS and moves the ratio by under 0.1%.

Its first form also drove AMP and VREF together for the Cf share, which
counted INN's wiring to VREF, an AC ground in the stage, as feedback
capacitance. AMP alone is driven now.
