Model baseline after strong bursts
==================================

The model's AC coupling is a linear high-pass at the stage's corner. Ten
0xB5 frames at -20 dBm left the model's AMP 54 mV below rest after 1 ms and
27 mV below after 12 ms, so -45 dBm codes failed on the model for tens of
milliseconds, while the transistors' overload row recovers within 2 mV
0.5 ms after an 80 us step. The pseudo-resistors conduct strongly at large
swings, which the model leaves out. The correlator bench runs its strong
-20 dBm codes last, and the limitation is stated in the model.
