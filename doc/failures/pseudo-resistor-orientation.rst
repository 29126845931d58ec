Operating point and the INP pseudo-resistor's terminals
=======================================================

With the INP pseudo-resistor's gate and well on INP, ngspice's gmin and
source stepping failed in the settle bench at slow_cold and in the loop bench
at tt and slow_cold when INP was named as the drain (``XRP INP INP VREF
INP``). The transient fallback then settled AMP 310 mV off. The device is
symmetric, and naming INP as the source (``XRP VREF INP INP INP``) gives the
same circuit, which converges at every corner in those benches.
