Feedback gain with the drawn switch junctions
=============================================

With the junction diodes at the hold switches' drawn drains (XDSN and
XDSP at 0.57 x 0.3 um, 0.171 um\ :sup:`2` and 1.74 um), the gain row of the
dw_feedback configuration read 2.040% at fast_hot against its limit of 2%
(feedback bench, extracted, commit bf71912). The gain was 9.796. With the
diodes at 0.34 x 0.3 um the same drawing had read 1.832%.

Cause
-----

XDSN sits from INN to AMP, beside Cf, and the larger diode adds about
0.07 fF there. The diode repeats the junction that the MOS model already
gives XSN's drain, and that repeat is in every bench, so the benches carry
it as a margin. The rest of the excess is wiring. The extracted netlist held
1.048 fF from AMP to INN. About 0.52 fF of it came from XCFN and its AMP
wire down to the pins, and about 0.19 fF and 0.23 fF from the INN wiring at
XSN and at XRN, whose wells and gates are on AMP (scratch extractions with
the AMP wire cut into pieces).

Part of the AMP wire from XCFN's lower plate runs on Metal2 under the INN
unit below XCFN. It also crosses the INN link on Metal4. Lifting the drain
join from 1.45 to 2.25 um above the wells removed only 6.5 aF. Moving the
INN wire at XRN's drain 0.4 um away from XRN's gate removed nothing.

Fix
---

A VREF strip of Metal3, 2 um wide, now lies over the AMP wire from the
INN link up to XCFN's via stack. It is tied to the VREF shield wire beside
it, and its mirror image over XCFP's VREF wire keeps the two input nodes
alike. The drain join is lifted to 2.25 um above the wells. The switch
drains and their p+ on INN and INP are unchanged.

The figures are from the feedback bench (extracted):

===================================  ===========  ===========
Figure                               commit       this drawing
                                     bf71912
===================================  ===========  ===========
AMP to INN (fF)                      1.048        0.948
VREF to INP (fF)                     9.39         10.62
gain error at tt (%)                 not run      1.605
gain error at slow_cold (%)          not run      1.482
gain error at fast_hot (%)           2.040        1.784
share match at tt (%)                not run      0.0018
share match at slow_cold (%)         not run      0.0017
share match at fast_hot (%)          0.017        0.0019
===================================  ===========  ===========

VREF to INP rises because the new strip faces the INP unit above it. That
capacitance goes to AC ground in the feedback bench and does not change Cin
over Cf, and INN gains about the same amount (1.20 against 1.23 fF) to VREF. A 1 um strip removed
0.074 fF from AMP to INN and the 2 um strip 0.094 fF, which left 1.80% at
fast_hot before the join was lifted.
