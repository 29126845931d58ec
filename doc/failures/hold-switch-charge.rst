Hold-switch charge on the READY edge
====================================

When READY rises, the hold switches in dw_feedback release their channel
charge into INN and INP. The shift it leaves at AMP decays only through the
pseudo-resistors, over seconds, so it stays in the trip point after trim.
With READY from the first cut of dw_reference, AMP ended 0.29 to 0.55 mV off
the same stage with READY held low. The cause is the speed of the edge, not
the size of the switches. READY crept up for about 3 us and then rose in
about 250 ns. On an edge of that length the charge on the INP side escapes
into VREF through the closing switch, while the INN side is held by the
loop, so the two sides keep unequal charge. A stage run with ramps on READY
gave a shift under 0.04 mV at tt for an edge of 1 ns, 0.9 mV for 100 ns,
2.4 mV for 1 us, and again under 0.01 mV for 20 us and more.

A slow edge was ruled out, because every chain bench and the burst start
within 20 us of READY. dw_reference now buffers READY through two more
inverters, which give an edge of about 2 ns, and its start-up feedback
(XMRE) takes the first inverter's output, since READY's fast edge on its
gate kicked RN back and made READY glitch.

The powerup bench at trim code 14 (``powerup_trimmed``) now gives a hold
shift of 0.051 mV at tt, against 0.29 mV before.
