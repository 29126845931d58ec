High-pass corner below resolution at tt
=======================================

The model bench holds a 25 mV step at the stage input for 2 ms and reads
the droop of AMP. At tt no droop was seen within 0.1%, and the rest of AMP
drifted by about 4 mV/s over a 1 s run, so the corner at tt is printed as a
bound (``hp_corner_max_hz``) and the model takes the bound. At slow_cold and
fast_hot the droop is measurable (0.15 and 4.4 Hz).
