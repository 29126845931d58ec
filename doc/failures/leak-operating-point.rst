Rest level with the junctions at DC
===================================

The junctions on INP and INN (``cells/dw_junctions.spice``) carry
femtoamperes, and the rest level that they set against the pseudo-resistors
is a DC operating point with READY high. An ``op`` of the settle bench's
circuit, started from nodesets of every node at the end of a 30 us settling
run, failed at tt, slow_cold and fast_hot in scratch runs: dynamic and true
gmin stepping and source stepping all failed, and ngspice fell back to a
transient operating point. gmin of 1e-15 and 1e-18, abstol of 1e-16 and
1e-17 and 500 iterations changed nothing. The loop and noise benches solve
their operating point only because 1 and 100 Gohm aids across the
pseudo-resistors swamp these currents.

``amp_offset`` therefore stays the settle bench's rest of AMP against VREF
36 to 40 us after READY rises, from the operating point held by the hold
switches, with the junctions in the netlist at gmin 1e-18. With XRP's well
on VREF every junction on INP lies between INP and VREF, and every one on
INN between INN and AMP, so each sits at zero bias at rest and sets no
offset of its own. The well-to-substrate junction of XRP now loads VREF,
which dw_reference drives. A candidate that biases a junction on INP at rest
(XRP's well on INP, 1.1 V) showed its leak within the same window: AMP was
153 mV below VREF 25 us after READY at fast_hot, in the overload bench (see
the failure note on strong carriers at the stage's input).
