Model release after a strong bit
================================

The first CI run of the correlator's bench around the model (commit a712c87)
failed 48 checks, 47 of them in the codes at -20 dBm. The model had no
output swing, so AMP rose to 2.46 V above rest, and it took its slew rates
from a 60 mV step at DETP, where the falling edge read 0.66 V/us. AMP then
stayed above the release point for about 6.5 us after each 1, and the
following 0 was decided as a 1.

A transistor run of the burst bench's chain at -20 dBm (tt, core
extracted, trim code 16, reltol 1e-4) decided bits 1 then 0 correctly.
There AMP stopped at the rail, 1.90 V above rest, and RX_N was released
5.4 us after the carrier ended. The model bench now steps DETP by 0.25 V,
as the overload row does, and takes the swing above rest (1.90 V at tt) and
both slew rates (0.61 V/us up and 2.1 V/us down at tt) from that step.
The model clips AMP at that swing. The bench's codes at -20 dBm then pass.

The same run also failed the check that the gated clock stops after a
frame. The check took its mark 8 clocks after the code, but the model's
1.1 us comparator delay leaves a tail that opens a false frame, which the
correlator drops at the fourth idle sample of its first bit, up to 9 clocks
after the frame. The check now marks 16 clocks after the frame.
