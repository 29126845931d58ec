AMP spike on rising supply edges
================================

Under the 50 mV square ripple on VBAT, AMP rose 6.6 mV at tt and 7.3 mV at
slow_cold within each 2 ns rising edge and fell back in about 30 ns. At
slow_cold it reached VTH. The comparator did not toggle only because it is
too slow to follow such a spike.

The charge came from the two pMOS current sources of dw_ota, whose gates
(BP) and wells move with VBAT. The gate overlap and drain junction of the
output source M7 drove AMP directly. The tail source M5 drove TAIL, which
carries the input pair's wells and moved INN and INP through the pair's
gate capacitance, and INN reached AMP through Cf. At the edge the INN side
of the stage (INN, DETN and AMP) has little capacitance to ground, so a
few femtofarads to VBAT give millivolts. The comparator's input pair adds
a smaller share through the gate-drain overlap of its AMP device.

Scratch copies of the tt ripple deck, cut to one rising edge, gave these
peaks of AMP above its rest level:

=============================================================  ========
Change in the scratch copy                                     Peak (mV)
=============================================================  ========
none                                                           6.63
dw_detector on a quiet supply                                  6.60
M7's drain junction removed                                    5.77
M5's drain junction removed                                    5.78
dw_comparator on a quiet supply                                5.09
M7 on a quiet supply and gate line                             4.11
M5 on a quiet supply and gate line                             4.25
M5 and M7 on a quiet supply and gate line                      1.92
=============================================================  ========

M7 now takes its gate from a local diode of a fifth of the BP unit's
width, fed with I_u from BN and held to VBAT by 96 fF, so its overlap and
junction are a fifth of what they were at the same current. A 200 fF
cap_cmim from TAIL to VSS takes the charge that M5 drives into the tail.
The pair's differential signal does not see it, since TAIL is a virtual
ground for it.

The ripple bench now prints VTH minus the peak of AMP over the whole
ripple window, and repeats the run with the ripple doubled to 100 mV at the
same trim code. With the fix, the spike is 3.1 mV at every corner and the
margin is 4.41 mV at tt, 4.15 mV at slow_cold and 4.58 mV at fast_hot
(before: 0.83, -0.01 and 1.44 mV), from
``signoff sim signoff/dogwatch.toml ripple --corner CORNER`` on the
schematic. The comparator's own share of about 1.5 mV remains.

The repair of the hold switches (see the note on hold-switch charge) brought
a third path. READY was then driven by a 4 um pMOS straight from VBAT, and
the hold switches' gates on READY coupled each VBAT edge into AMP and VREF
through their gate-to-well capacitance, the wells being on AMP and VREF.
With 2 um switches a one-edge stage deck gave 6.2 mV at AMP against 2.2 mV
before, and the ripple margin fell to 2.8 mV at tt. The last stage of
READY's buffer now runs from VBF, VBAT through 2 Mohm into 2 pF, so a
ripple edge reaches READY only through that filter: the one-edge deck gives
2.1 mV at tt, 2.2 mV at slow_cold and 2.2 mV at fast_hot with the 2 um
switches.
