Baseline lost after a strong carrier
====================================

A -20 dBm carrier for 80 us drives DETP 238 mV above DETN and AMP to the
rail. In the first cut the INP pseudo-resistor had its gate and well on VREF,
so it conducted as a forward diode while INP sat 0.22 V above VREF and bled
the charge of the INP side. Once the carrier ended, INP came to rest below
VREF, where the same device is cut off, and AMP stayed 36.5 mV below VREF
with a time constant of about 1.3 s. The -45 dBm bits that followed never
reached VTH.

The INP pseudo-resistor now has its gate and well on INP, so that it is off
in the direction an overload drives it, as the INN one is with AMP. That
alone left 15.6 mV at fast_hot in the overload bench. With AMP at the rail
the hold switch between INN and AMP has no gate drive (READY and AMP both at
VBAT), and a single 0.45 um switch leaks about 6 pA out of INN at 70 C. The
hold switches are now two 1 um devices in series on each side, which cuts
that leak to about 0.4 pA. Those pairs later made the held operating point
of the trim trials fail, and each side now has one 0.3/2 um switch, which
gave 0.97 mV at fast_hot in a scratch copy of the overload deck.

The overload bench (0.25 V for 80 us at DETP through the detector's output
resistance, AMP compared with its rest 0.5 ms after the step) gives
0.046 mV at tt, 0.088 mV at slow_cold and 0.48 mV at fast_hot on the
schematic, against 5.9 mV at tt for the first cut. The whole chain with the
carrier and the wake code 0.5 ms later is run by ``make overload-chain``.
