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
control near the diodes, not a physical effect. The first whole run at
1e-16 (``.ci/run`` on commit 813401f, core extracted) then stopped
``powerup_coupled`` at fast_hot again, at 65 us, after the comparator's
clamp had come in, and the current bench at tt at a correlator node: the
``.options gmin`` in the junction file came first in every deck, and
ngspice takes the first, so it had also replaced the current bench's own
1e-11 for the standard cells.

gmin is now each bench's. The benches that hold the stage's femtoampere
nodes from a held operating point (settle, overload, loop, noise, psr, the
feedback bench, and every command bench through ``bench::header``) include
``bench/gmin.inc``, first at 1e-16 S. The five power-up benches run
from 0 V at the default 1e-12 S and say why in the deck: the hold switches
short INP and INN until READY, and in the 20 us after, with each junction
within 0.2 mV of zero bias, 0.2 fA moves INP by 10 nV. The current bench
keeps its 1e-11 S.

The current bench, which takes the correlator's gate netlist on the kit's
standard cells, then still stopped at tt at a correlator node with its own
1e-11 S, after the comparator's clamp and the redrawn stage had come in.
Scratch runs of that deck gave: a 5 ns maximum step, stopped at 27.8 us;
gear in place of trapezoidal integration, stopped at 9.7 us; the sparse
solver in place of KLU, stopped at 2.8 us; gmin 1e-10 S, ran through with
2.71 uA. The bench now runs at 1e-10 S. Its gmin current flows across every
junction of the standard cells and the analog blocks and adds to the
supply current, so the figure is an upper bound.

The next whole run (``.ci/run`` on commit a0dcf4c) stopped the model
bench's 2 ms stage run at tt at 1e-16 S, at 12.9 us, in the dparea diode of
INP's junction, a deck that had run at 1e-16 on the commit before. The same
deck ran through at 1e-15, 1e-14, 1e-13 and 1e-12 S (scratch runs), so
``bench/gmin.inc`` now gives 1e-15 S: 1.5 aA across a junction at rest, and
1.5 uV at AMP after an overload from INN's junctions to AMP.

The power-up benches now include ``bench/gmin.inc`` as well and run at
1e-15 S, with the charge tolerance that it sets since (failure note on the
junctions' charge tolerance).
