Closed-loop gain of the drawn feedback array
============================================

The first drawing of dw_feedback gave a closed-loop gain of 9.66 at tt and
9.63 at fast_hot against 9.91 on the schematic (``bench/feedback.sp``, Cin
over Cf at INN, extracted). The extracted netlist held 2.14 fF of wiring
from AMP to INN, 5.6% of Cf. AMP left XCFN's bottom plate on Metal4 and
Metal3 beside INN's TopMetal1 strip to the Cf top plate and crossed INN's
Metal4 bus, and the two nets met again at the pseudo-resistor and hold
switch of the N side.

AMP now leaves XCFN on the side away from INN and runs down under the
dummy ring, a VREF strip lies between XCFN's bottom plate and the INN
wiring (its twin beside XCFP keeps the two input nodes alike), and INN and
AMP meet only inside XRN and XSN. AMP to INN is 0.65 fF, and the gain is
within 0.05% of 10 at every corner. The DETx strips no longer run over the
INx strips inside the array, which cut 1.7 fF from each DETx-INx pair.
