# dogwatch

dogwatch is an always-on wake-up receiver hard macro for a cardiac pacemaker
SoC on IHP SG13G2. It detects an 8-bit on-off keyed wake-up code on the
403 MHz telemetry carrier at -45 dBm and 100 kb/s and asserts `WAKE` when the
code set on its pins arrives. The analog chain runs from the lithium-iodine
cell (2.0 to 2.8 V) on sg13_hv devices, rhigh, rsil and cap_cmim, and draws
about 2.3 uA at typical. The correlator and the comparator's output inverter
run from the SoC's always-on 1.2 V rail.

```
 RF 50 ohm -- L-match (off chip, coil Q 15) -- RFIN
                                                | cap_cmim (DC block)
 dw_reference --bias, VREF, READY--+            v
   beta multiplier                 +--> dw_detector   signal arm --+ pseudo-differential
   + start-up leg                  |    replica arm  -----------+  |
                                   |                            v  v
                                   +--> dw_feedback (Cin, Cf, pseudo-resistors, hold switches)
                                   |    + dw_ota  = baseband stage, gain 10
                                   |                            | AMP
                                   +--> dw_threshold -- VTH --> dw_comparator -- RX_N (1.2 V) --> dw_correlator --> WAKE
                                   |    5-bit rhigh string       hysteretic         800 kHz, majority of 8
                                   +---- TRIM[4:0] (1.2 V pins, level-shifted up)
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from the
`signoff run signoff/dogwatch.toml` of the CI run of commit abdb7c1 on
2026-12-25; a sign-off run of commit 6ca1083 gave the same figures. Its
verdict was SIGNOFF OPEN. The rows judge
transistor benches; the model, the logic bench around it and the flow are
not built yet.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| burst, bits 1 then 0 at -45 dBm after trim (bit errors) | 0 | 0 | 0 | 0 |
| ripple, comparator toggles | 0 | 0 | 0 | 0 |
| ripple, VTH minus the peak of AMP under 50 mV (mV) | 2 min | 3.96 | 3.63 | 4.39 |
| ripple doubled to 100 mV, comparator toggles | 0 | 0 | 0 | 0 |
| settling to 1% of 0.2 V (us) | 5 | 2.91 | 4.23 | 1.83 |
| phase margin (deg) | 60 min | 95.9 | 97.5 | 92.7 |
| reference current within 5% after a 10 us ramp (us) | 50 | 21.0 | 32.6 | 17.6 |
| trim error over 20 mismatch samples, worst (mV) | 1.5 | 1.01 (sample 5) | | |
| trip point sigma before trim (mV, printed) | | 3.96 | | |
| hold shift: AMP 20 us after READY against READY held (mV) | 0.15 | 0.070 | 0.038 | 0.141 |
| AMP from rest 0.5 ms after a 0.25 V, 80 us overload step (mV) | 2 | 0.005 | 0.070 | 0.971 |
| current from both rails (uA) | 6 | 2.68 (2.18 from the cell, 0.50 from VDDL) | | |
| input resistance at 403 MHz (kohm) | 50 min | 317 | 405 | 226 |
| gate ratio | 0.9 min | 0.943 | 0.949 | 0.934 |
| largest threshold step (mV) | 2 | 1.61 | 1.65 | 1.60 |
| largest threshold step over 20 mismatch samples, 3 sigma (mV) | 2 | 1.81 | | |
| false wakes during a supply ramp, CODE 0xFF / 0xF0 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| carrier seen after a supply ramp, CODE 0xFF / 0xF0 | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| cell up first, VDDL later: false wakes / carrier seen | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| AMP minus VREF at rest (mV) | 10 | 0.92 | 0.99 | 1.24 |
| supply rejection at 100 kHz (dB, stretch) | 40 min | 36.7 | 36.6 | 39.0 |
| noise at AMP, a .noise estimate (mV rms, stretch) | 1 | 0.94 | 0.86 | 1.06 |
| wake code and one-bit flips on the model | 0 | not built | | |
| model against transistors (dB) | 1 | not built | | |

The worst trim error (1.01 mV) plus the worst hold shift (0.14 mV) is
1.15 mV, within the 1.5 mV that the design review's case F1 asks of their
sum. The loop and noise benches take their operating point from nodesets of
every node at the end of a 30 us settling run of the same circuit, and fail
when READY is low there. The two stretch rows, supply rejection and the
noise at fast_hot, are missed and listed in `signoff/pending`.

The burst bench also prints the levels of the chain at the peak of the
burst. These are schematic figures from the same run.

| Node | tt | slow_cold | fast_hot |
|---|---|---|---|
| RFIN (mV peak) | 23.0 | 23.1 | 22.8 |
| DETP minus DETN (mV) | 3.34 | 3.60 | 3.00 |
| AMP above rest (mV) | 24.0 | 27.5 | 19.0 |
| READY after the start of the supply ramp (us, powerup bench) | 112 | 196 | 60 |

The whole CI, `.ci/run` in a fresh clone of commit abdb7c1 with an empty
HOME, took 681 s of wall-clock on 8 cores, the sign-off 677 s of it. The longest
benches were the burst bench, 459, 553 and 444 s at tt, slow_cold and
fast_hot with the trim search and the other benches sharing the cores (spans
of its run folders), and the trim bench's 20 samples, about 100 s each and
457 s in all. Alone on the machine, `signoff sim signoff/dogwatch.toml burst
--corner slow_cold` took 437 s.

`make overload-chain` ran at the three corners on commit 0d9b175 with the
burst bench's reltol of 1e-3, and the chain did not wake at any of them:
AMP stood 100, 52 and 121 mV below VREF before the code at tt, slow_cold
and fast_hot. Scratch runs of a 10 us overload at tt showed that shift to
be the integration's charge error, 11.5 mV at reltol 1e-3, 1.3 mV at 1e-4
and 0.01 mV at 1e-5 (`doc/failures/overload-chain-tolerance.rst`). The
target now runs at 1e-5, about 8 hours of one core a corner, and whether
the chain wakes after an overload is not recorded yet (pending row
`overload-chain`). The stage-level overload row above is met.

`make crossings JOBS=4` ran the startup, input, settle, loop, threshold,
ripple and burst benches at the four corner crossings on commit 3356699, and
every row was met (`doc/crossings.rst`, schematic, 29 minutes with four
jobs while three other cores were busy).

## Getting started

```
make            # build the correlator views, then the -45 dBm burst at tt
make test       # tcltest suites and the correlator's Icarus benches
```

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45, Icarus Verilog, Yosys and the IHP SG13G2
kit under `$PDK_ROOT`. `signoff run signoff/dogwatch.toml` runs every bench
at the three corners and the mismatch samples, and holds each figure to its
limit. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every miss is listed in `signoff/pending`, which also
lists every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| `make build` | the correlator's vvp for d_cosim and its standard-cell gate netlist |
| `make sim BENCH=settle CORNER=slow_cold` | one bench at one corner |
| `make signoff` | `signoff run signoff/dogwatch.toml` |
| `make crossings JOBS=4` | the shortest benches at the four corner crossings, outside CI (29 min with 4 jobs); writes `doc/crossings.rst` |
| `make overload-chain CORNER=tt` | -20 dBm for 80 us, then the wake code at -45 dBm 0.5 ms later, whole chain, outside CI (about 8 hours of one core at reltol 1e-5, estimated) |
| `tclsh design/ota_sizing.tcl` | gm/ID tables and the amplifier's sizing (about 95 s) |
| `bash .ci/run` | what CI runs |

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RFIN | in | RF | carrier from the L-match, no DC |
| VBAT, VSS | supply | cell | 2.0 to 2.8 V |
| VDDL | supply | logic | 1.08 to 1.32 V |
| TRIM[4:0] | in | logic | threshold trim, 00000 is the highest trip point |
| CODE[7:0] | in | logic | wake-up code, first bit set |
| CLK | in | logic | 800 kHz |
| RST_N | in | logic | asynchronous reset, active low |
| WAKE | out | logic | high after the code was received, until reset |
| BIT_STROBE | out | logic | one clock per decided bit |
| BITS[7:0] | out | logic | decided bits, MSB first |

## Blocks

| Cell | File | Current at tt |
|---|---|---|
| dw_reference | `cells/dw_reference.spice` | 0.34 uA |
| dw_detector | `cells/dw_detector.spice` | 0.30 uA |
| dw_feedback | `cells/dw_feedback.spice` | none |
| dw_ota | `cells/dw_ota.spice` | 1.10 uA, and I_u (about 0.05 uA) in its output source's diode |
| dw_threshold | `cells/dw_threshold.spice` | 0.20 uA |
| dw_comparator | `cells/dw_comparator.spice` | 0.16 uA |
| dw_correlator | `rtl/dw_correlator.sv` | 0.11 uA from VDDL, idle |

`cells/dw_analog.spice` joins the analog cells with estimated wire loads. The
block currents come from hand runs of each block's schematic at tt: the
detector's with an ideal 50 nA bias in place of dw_reference, the
correlator's from its gate netlist on the kit's transistors with the clock
running. Those hand runs predate the output diode that dw_ota gained for
the ripple repair, whose I_u is taken from the sizing and was not run on
its own; the current bench gives 2.32 uA at tt for the whole chain. The production trim is `trim/trim.tcl`, and its trials in
simulation are `trim/sim.tcl`. The design review and its coverage are in
`doc/design_review.rst`, and each design failure met so far has a note in
`doc/failures/`.

## Operation

The beta multiplier sets a unit current of 50 nA at tt that scales as
n Ut / R of rhigh. The detector's two source followers sit in weak
inversion, so the signal arm's average source voltage rises by about
A^2/(4 n^2 Ut) for a gate amplitude A, while the replica arm cancels supply
and temperature. The baseband stage amplifies DETP minus DETN by ten around
VREF. The comparator trips when AMP exceeds VTH, which the trim places 7 mV
above rest. READY holds the comparator's output low and the stage's inputs
shorted until about 110 us after the supply is up (tt). READY rises in
about 2 ns from a buffer whose last stage runs from VBAT through 2 Mohm into
2 pF, so that the hold switches open fast, leaving AMP within 0.15 mV of
where they held it, while supply ripple reaches their gates only through
that filter.

TRIM = 00000 places the trip point about 30 mV above rest, and each higher
code lowers it by 1.6 mV. The production trim holds the part at 27 C and
2.8 V, applies the step that a threshold-level burst makes at the amplifier
input plus half a code step, and searches for the lowest code that trips,
in at most six trials.
