The hold mode rang until READY released it
==========================================

While READY is low, the hold switch XSN closes the amplifier in unity
feedback from AMP to INN. Through XSN's 0.45 Mohm into INN's 0.45 pF this
put a pole at about 0.8 MHz inside a loop whose amplifier is compensated for
the stage's feedback factor of 0.085, not for unity. The hold mode had 9.8
to 25.2 degrees of phase margin, the supply ramp kicked it into a limit
cycle of 430 to 490 mV peak to peak at 0.7 to 1 MHz, and at some corners
and samples the cycle lasted until READY. READY came from a timer in
dw_reference that starts once the reference runs, at a cell voltage of
about 1.2 V, and knows nothing of the stage, so it opened the switches at
an arbitrary phase of the swing, and the charge then left on Cf and INN put
AMP hundreds of millivolts from VREF, where the pseudo-resistors hold it for
seconds.

No bench saw it. The chain benches start from an operating point with READY
held, the power-up benches ran only at the three corners without mismatch,
where the cycle happened to die before READY, and the loop bench measures
the margin with READY high.

Runs of ``signoff run signoff/powerup.toml`` and of the trim bench over 20
samples, with the benches of commit 39a7c92 on the circuit of commit
9596ca7, core extracted:

=====================================  ===================================
case                                   AMP minus VREF 20 us after READY
=====================================  ===================================
hold mode's margin                     9.8 to 25.2 degrees at the five corners
slow_cold_rc_fast, 10 us ramp          1013 mV after 493 mV of swing, carrier
fast_hot_low_supply, 10 us ramp        225 mV after 442 mV of swing, carrier
fast_hot, 8 mismatch samples           99, 509 and 864 mV in 3 of them, carrier
slow_cold, 8 mismatch samples          477 mV in 1 of them, carrier
tt, the trim bench's 20 samples        4 swing 355 to 410 mV, the bench stops
fast_hot, 1 ms ramp                    READY at 1.23 V, 64 mV, carrier
tt, 1 ms ramp                          READY at 1.70 V, 0.7 mV, -8.4 mV later
=====================================  ===================================

Candidates
----------

The switch's pole can move up or the loop's crossover down. A wider or
shorter XSN moves the pole up but carries more charge onto INN, and the
amplifier alone is not unity-gain stable either: its second pole, about
2.4 MHz at tt, lies under its gain-bandwidth product of about 4 MHz. More
Miller capacitance in the hold mode would need about 3 pF switched in, and a
lower tail current in the hold mode would change the offset that the hold
stores.

A resistance in series with XSN on the AMP side moves the switch's pole
below the loop's crossover, where Cf carries the loop as in use. Scratch
runs of ``bench/hold_loop.sp`` on the schematic with an ideal resistor in
place of XSN gave these margins over tt, slow_cold, fast_hot and the two
crossings:

==========  ======================
resistance  hold mode's margin
==========  ======================
0.45 Mohm   16 to 32 degrees
10 Mohm     52 to 54 degrees
40 Mohm     75 to 77 degrees
100 Mohm    83 to 86 degrees
==========  ======================

With pMOS channels of 0.3 um, gates on VSS, two channels of 30, 40, 50 and
60 um gave 61 to 63, 69 to 72, 76 to 78 and 79 to 83 degrees; one channel of
80 um gave 57 to 63, since the model puts half its channel charge on XSN's
side. Two of 40 um gave 63.8 degrees at slow_cold with the core extracted,
two of 50 um 70.8.

The INP side keeps XSP direct to VREF. It closes no loop, and a series
resistance there would hold INP only through R times its 0.45 pF, 18 us at
40 Mohm. The hold shift did not move with a resistance on the INN side alone:
scratch runs of the trim bench's former held and released stage runs on
the schematic gave 0.0090, 0.0027 and 0.0162 mV at tt, slow_cold and
fast_hot without it and 0.0091, 0.0028 and 0.0163 mV with two 40 um
channels.

Fix
---

XSR0 and XSR1 in dw_feedback, 0.3/50 um pMOS in series from AMP to XSN's
source HN, gates on VSS and well on AMP, about 25 Mohm at VREF's level.
Their gate-source voltage is VREF's own, so the resistance holds within
about 15% over the corners (4.7 to 6.1 Mohm for 20 um of channel in scratch
runs). They are drawn as two channels between READY and the capacitor ring,
in one well with XSN and with a second well tie up the channels.

The resistance brought two faults of its own, both seen as a hold shift in
the ``powerup_trimmed`` bench of 0.41 to 0.64 mV with the core extracted
(0.61, 0.40 and 0.37 mV at tt, slow_cold and fast_hot on the schematic):

- The hold follows INP through the resistance into Cin, about 10 us, and
  at release Cf keeps the lag. VREF moved by 80 uV/us in the microseconds
  before READY, because the timer's starved stage swung its node RS by
  more than a volt as RN fell, and XMRS's gate overlap coupled that swing into
  BP, which VG and VREF repeat about eight times over. XMRS now has a bias
  of its own (XMRD and XMRB, i_u/4 from BN), and VREF no longer moves at
  READY in a run of dw_reference alone (0.0 against 89 uV/us in the last
  microsecond). A 1 to 4 pF capacitor on VG halved the slope at best and
  slowed VREF's start, and a narrower XMRS halved it too.
- READY's edge drives charge into HN through XSN's gate overlap, and behind
  the resistance it reached INN before XSN was off: 0.22, 0.09 and 0.37 mV
  on the schematic with the bias repaired. Three unit capacitors from HN to
  VSS (XCH0 to XCH2) take it, 0.010 mV at tt and 0.016 mV at fast_hot. Two
  units gave 0.029 and 0.051 mV, and five took the hold mode's margin to 64
  degrees at slow_cold on the schematic. The same resistance on the INP side
  as well gave 0.036, 0.021 and 0.106 mV. Before the bias was repaired it
  had left INP 23 mV from VREF at READY at fast_hot, offset on Cf by as
  much, which the pseudo-resistors would return over seconds at unequal
  rates.

In dw_reference, XMV, a 0.3/40 um pMOS with its gate on VREF, sits in
series with the timer's current source, so that the timer runs only once
the cell stands above VREF by XMV's gate-source voltage and the source's
saturation, the input pair's own headroom. On a 1 ms ramp READY now rises
at 1.72, 1.89 and 2.0 V at fast_hot, tt and slow_cold.

Once HN, HM, BPR and the timer's node RX were in the circuit, the held
operating points at slow_cold fell back from every Newton start in the
supply, ripple, release and model benches. ``bench::held_latches`` now
starts RT and RX at the cell by ``.ic``, as once the timer has run, and
gives a third Newton start with BPR, and the supply deck has a nodeset on
RT and RX. ``bench::ngspice`` had made every start whose text began with
the first one a line of the deck at once, so the first start was never
tried alone; each start is now tried by itself.

The same runs on the repaired circuit, core extracted, in the CI run of
commit 7dd9512 (``signoff run signoff/powerup.toml`` and the trim bench):
margin 63.6 to 70.3 degrees, AMP within 0.42 mV of VREF 20 us after READY
at the five corners, within 3.62 mV over the 16 mismatch samples and over
the trim bench's 20, and within 0.78 mV after the 1 ms ramps, with no
carrier in any run. Every one of the trim bench's 20 samples was trimmed,
0.76 mV from target at worst (sample 13).

Not repaired: on the 1 ms ramp at fast_hot and tt, READY rises at 1.72 and
1.89 V, and VREF climbs with the rest of the ramp while AMP stays where the
hold left it, so AMP minus VREF moves by about 8 mV per volt: -8.7 and
-6.9 mV at 2.8 V, which the high-pass returns over seconds. The gate's
level spreads over 0.28 V between the corners (1.72 to 2.0 V in these
runs), so a gate moved up towards 2.8 V would leave READY low on a 2.0 V
cell at slow_cold; no such run was made.
