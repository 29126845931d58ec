Unequal capacitance on the stage's inputs
=========================================

Once XRP's n-well moved from INP to VREF, the ``powerup_trimmed`` bench gave
a hold shift of 0.478 mV at fast_hot (``signoff sim``, schematic, commit
c42b2f0) against the 0.15 mV of its row. Each hold switch leaves about
0.5 fC on its input node as READY rises (INP stepped 1.1 mV in a stage run
at tt), and AMP moves by eleven times the difference between the steps of
INN and INP. The two steps are equal only when both nodes carry the same
capacitance. XRP's gate over its well now couples INP to VREF, which adds
about 3% to INP and nothing to INN, so 3% of the switches' charge reached
AMP.

Scratch stage decks (the trim bench's stage with READY's reservoir
charged, no mismatch, schematic) showed the cause. AMP minus VREF 20 us
after READY, against the same deck with READY held:

=========================================  ======  =========  ========
dw_feedback                                tt      slow_cold  fast_hot
=========================================  ======  =========  ========
XRP's well on VREF (commit c42b2f0)        -0.168             -0.253
XRP's well on INP                          0.007              0.018
XRP's well on VREF, XDN on INN             0.009   0.002      0.023
=========================================  ======  =========  ========

XDN is a copy of XRP with its gate on INN and its source, drain and well on
VREF, so that INN carries the same gate load as INP. It adds no junction to
INN. The feedback bench's share match (each input node's share of its DETx
drive) goes from 1.39% to 0.027% at tt, and its closed-loop gain stays at
9.907 (schematic). With it, ``powerup_trimmed`` gives 0.133 mV at fast_hot (schematic),
and the overload bench at fast_hot gives 2.72 mV against 2.70 mV without it
(both schematic, both over the 2 mV row because of XRP's well, which is a
separate repair).

READY's kick on AMP
-------------------

With XDN in place, the ``powerup_coupled`` bench at fast_hot gave -0.218 mV
with 1 aF from READY to INN and -0.057 mV with 1 aF to INP (schematic),
so the chain kept a shift of about -0.14 mV that the stage deck did not
show. A scratch copy of the chain without the correlator, probed at fast_hot,
showed INN and INP rising together by 1.95 mV and AMP kicked 44 mV up 2 ns
into READY's edge. XSN's gate over its well couples READY into AMP, whose
only other load at that speed is Cf, the comparator and the wiring, while
XSP's well sits on VREF with its 2.4 pF. The kick drives charge from AMP
into INN while XSN is still closing, and INP receives nothing like it. A
capacitor from AMP to ground in the same scratch deck took the shift to
-0.055 mV at 38 fF and to 0.001 mV at 100 fF.

Three unit capacitors from AMP to VREF (115 fF) cut the kick to 17 mV and
the shift at fast_hot to 0.002 mV, but VREF then followed AMP through them:
the overload bench at fast_hot, where AMP falls 1.9 V from the rail, stopped
on "timestep too small" at node BN 5 us after the step ended. dw_feedback
therefore has a VSS port, placed last, and the three units go from AMP to
VSS. With them, ``powerup_coupled`` at fast_hot gives -0.077 mV with 1 aF
on INN and 0.084 mV with 1 aF on INP, and the overload bench 2.74 mV
against 2.70 mV before any of these changes (both schematic, the overload
row missed because of XRP's well, which is a separate repair). The load
did not slow the stage: the settle bench gives 4.13 us at slow_cold and
1.77 us at fast_hot, against 4.26 and 1.84 us with XDN alone, and the loop
bench 93.3 degrees of phase margin at slow_cold (schematic).

Shorter switches
----------------

Shorter switches carry less channel charge and less gate area, and were
tried with XDN in place but before the load on AMP. The mismatch figures
are AMP minus VREF 20 us after READY in the stage deck at tt over seeds 1
to 8. The chain figures are the ``powerup_coupled`` bench at fast_hot, with
1 aF from READY to INN and, in a second chain, to INP. All are schematic.

=========  ======================  ================  =================
Switches   stage, mean and sigma   chain, INN / INP  overload fast_hot
=========  ======================  ================  =================
0.3/3 um                           -0.194 / -0.033
0.3/2 um   -0.129 and 0.105        -0.218 / -0.057   2.72
0.3/1 um   -0.093 and 0.077        -0.267 / -0.106   3.80
0.3/0.45   -0.064 and 0.054        -0.369 / -0.208   15.59
=========  ======================  ================  =================

In the stage deck the spread falls with the length, but in the whole chain
the shift grows as the switches get shorter, and at 1 um and below their
leak from AMP at the rail into INN during an overload takes the overload
row further out. The 3 um switches gave -0.080 / 0.015 mV at slow_cold and
improved fast_hot by only 0.02 mV, so the switches stay at 0.3/2 um.
