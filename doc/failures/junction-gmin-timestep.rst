gmin in the power-up runs
=========================

The junction diodes on INP and INN (``cells/dw_junctions.spice``, the kit's
dpantenna) first came with ``.options gmin=1e-18``. In the first whole
sign-off run with them (``signoff run signoff/dogwatch.toml`` on commit
235e598, core extracted) two power-up runs stopped on "timestep too small"
inside these diodes: ``powerup_late`` at slow_cold at 236 us (dpcorner of
the INP diode) and ``powerup_coupled`` at fast_hot at 27 us (dparea of the
same diode). Both start from 0 V with ``uic``, and INP floats while VREF
comes up and the hold switch XSP is still off. Every bench that starts from
a held operating point ran.

Scratch runs of the two failing cases with other values on the same
commit gave:

========  ======================  ====================
gmin (S)  powerup_late slow_cold  powerup_coupled fast_hot
========  ======================  ====================
1e-18     stopped at 236 us       stopped at 27 us
1e-16     ran, rows met           ran, 0.103 mV
1e-15     ran, rows met           stopped at 29 us
========  ======================  ====================

The failure does not follow gmin in order, so it is the solver's step
control near the diodes' zero bias, not a physical effect. gmin is now
1e-16 S. The five power-up benches (powerup, powerup_f0, powerup_late,
powerup_trimmed, powerup_coupled) then ran at tt, slow_cold and fast_hot
with every row met (scratch runs, core extracted). At rest the junctions
sit within about 1.5 mV of zero bias and in an overload within 0.14 V, so
1e-16 S passes at most 14 aA, still below the 0.1 fA that moves INP by
0.1 mV. A later change that moves the power-up's step control can bring
the stop back: the bench then fails, and the value is not to be raised
past 1e-16 without the same reckoning.
