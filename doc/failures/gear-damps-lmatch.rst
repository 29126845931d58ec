Gear integration damps the L-match
==================================

With the project's ``method=gear`` at reltol 1e-3, the L-match alone gave
11.1 mV peak at RFIN for -45 dBm, against 25.1 mV with trapezoidal
integration and a 0.05 ns step. Gear's numerical damping eats the energy of
the high-Q resonance. The model bench therefore runs every carrier deck with
``method=trap`` at reltol 1e-4.

In the whole chain the damping is smaller but still present. The burst
bench, which keeps gear at reltol 1e-3 for its run time, read RFIN 22.5 mV
and AMP 23.4 mV at tt with the core extracted, where the model bench's trap
run of the detector and stage gave 24.8 mV and 28.5 mV. The burst bench's
levels are therefore pessimistic, and the bench was left as it is.
