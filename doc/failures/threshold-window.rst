Threshold bench windows too short
=================================

The threshold bench was changed from 32 transients, each from its own
operating point, to one transient that counts the trim code up. With 2 us
for each code, the largest step at tt came out at 1.6213 mV against 1.6112
mV from the old bench, and VREF moved by 0.12 mV during the run. VREF
takes several microseconds to recover from the load change of each new
code, so the last quarter of a 2 us window was not settled.

Each code is now held 16 us, and the bench prints ``window_drift_uv``, the
change of VTH minus VREF between the third and the last quarter of a
window, worst over the codes. It is 0.2 uV or less at every corner. The
figures then equal those of the old bench at tt, slow_cold and fast_hot
(largest step 1.6112, 1.645 and 1.5966 mV), from ``signoff sim
signoff/dogwatch.toml threshold --corner tt,slow_cold,fast_hot --samples
0`` on the schematic.
