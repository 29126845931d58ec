Feedback capacitors at the array centre
=======================================

With XCFN and XCFP moved next to the centre of the Cin array, the gain row
of the dw_feedback configuration read 2.50 to 2.97% against its limit of 2%
(extracted, scratch run). XCFN's lower plate (AMP) then had INN plates on
three sides at 1.8 um, which gave 1.82 fF from AMP to INN against 0.66 fF
with XCFN in a corner, so the wiring added 4.8% to Cf and only 1.9% to Cin.

A VREF strip of Metal5 now runs in each of the three gaps round XCFN, and
its mirror image round XCFP, both tied to the dummy ring. AMP to INN fell to
1.05 fF and the gain error to 0.84, 0.79 and 0.91% at tt, slow_cold and
fast_hot (`signoff run signoff/dw_feedback.toml`, extracted). Routing the
INN connection of XCFN's upper plate along the next plate instead of along
XCFN gave only 0.17 fF of the reduction.
