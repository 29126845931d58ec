Charge drift under a strong carrier at reltol 1e-3
==================================================

``make overload-chain`` (-20 dBm for 80 us, then the wake code at -45 dBm
0.5 ms later) ran at commit 0d9b175 with reltol 1e-3, the tolerance of the
burst bench. The chain did not wake at any corner (schematic):

=========  ==========  ===============================  ==========================
Corner     Trim code   AMP minus VREF before the code   AMP minus VTH in the code
=========  ==========  ===============================  ==========================
tt         16          -100.2 mV                        -82.3 mV
slow_cold  16          -52.0 mV                         -30.5 mV
fast_hot   16          -121.4 mV                        -106.7 mV
=========  ==========  ===============================  ==========================

The stage-level overload bench, with no carrier, recovers to within 1 mV at
every corner, so scratch copies of the chain's deck at tt were run with a
10 us overload and no code, each to 150 us (schematic). After the overload
AMP settled 11.5 mV below its earlier rest with reltol 1e-3, 1.3 mV below
with 1e-4, and 0.01 mV below with 1e-5. The detector's outputs, INP and INN
had all returned to their earlier levels; only the charge on the stage's
floating input nodes had moved. A copy of the stage bench with a 15 mV,
403 MHz ripple on the 0.25 V step gave shifts of 0.04, 1.36 and 0.08 mV at
reltol 1e-3, 1e-4 and 1e-5, and replacing either pseudo-resistor or the INP
hold switch by an ideal element did not change the figure at 1e-4. The
shift is therefore the integration's charge error over some 32 000 carrier
cycles, not a leakage path in the circuit.

Fix: the overload chain runs at reltol 1e-5. At the rate of the 10 us run
(about 0.35 us of carrier a minute), one corner takes about 8 hours of one
core, so the chain has not been run at that tolerance yet. The burst bench
keeps reltol 1e-3: its carrier is 25 dB weaker and lasts 10 us, and its
bits are decided at every corner, but its charge error was not measured.

Attempts at a shorter run
-------------------------

Each ran the 10 us overload at tt with the core extracted and trim code 14,
to 30 us after the carrier, and reads AMP minus VREF after the overload
against before it.

=============================================  ========================  ========
Setting                                        Shift                     Run time
=============================================  ========================  ========
trapezoidal integration, reltol 1e-4           -2.56 mV                  511 s
gear, reltol 1e-4                              -1.20 mV                  703 s
reltol changed from 1e-5 to 1e-2 at ``stop``   no change in the steps
=============================================  ========================  ========

ngspice kept the tolerance that the run started with across ``stop``,
``option`` and ``resume``, so the strong carrier cannot run at 1e-5 and the
rest of the deck at a looser tolerance in one run. A run of the target at
tt and reltol 1e-5 was started on commit 6e2c72d and had not finished when
this note was written.
