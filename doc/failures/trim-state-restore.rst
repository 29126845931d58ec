The trim's start from the power-up rang the L-match
===================================================

The trim bench first started each trial from the released power-up's end
state with an ``.ic`` on every node of the deck, the L-match's among them.
The operating point that ngspice solves under ``.ic`` takes the coil as a
short, so the nanovolts between its two ends set a current in it, which the
transient then released into the match. At sample 2 of the trim bench at
tt (circuit of commit 9596ca7) DETP jumped by 140 mV within 7 ns of the
start, INP rose to 1.02 V, and the calibration step read -0.717 mV for a
2 nA step into DETP, where the detector's own resistance gives +0.5 mV.

The state now holds only the chain's own nodes and RX_N, and the bench's
source, coil and RF node are left to the operating point. The same
calibration deck then starts still and reads 0.512 mV, 256 kohm.
