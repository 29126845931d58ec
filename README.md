# dogwatch

dogwatch is an always-on wake-up receiver hard macro for a cardiac pacemaker
SoC on IHP SG13G2. It detects an 8-bit on-off keyed wake-up code on the
403 MHz telemetry carrier at -45 dBm and 100 kb/s and asserts `WAKE` when the
code set on its pins arrives. The analog chain runs from the lithium-iodine
cell (2.0 to 2.8 V) on sg13_hv devices, rhigh, rsil and cap_cmim, and draws
about 2.7 uA at typical. The correlator and the comparator's output inverter
run from the SoC's always-on 1.2 V rail. The detector and the baseband
stage (dw_detector, dw_feedback, dw_ota) are drawn in Magic and simulated
from their extracted layout; the other analog blocks are still schematics.
A real-number SystemVerilog model of the chain, built at each corner from
block runs on the extracted core, runs whole wake codes and sensitivity
sweeps with the real correlator, and the correlator goes through the kit's
OpenROAD flow.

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

Every figure below comes from `signoff run signoff/dogwatch.toml` in the CI
run of commit 910a5c0 (`.ci/run` in a fresh clone with an empty HOME,
2026-12-27), which ended SIGNOFF PASS: every row was met but two stretch rows, and
every planted fault was caught. The two stretch rows are listed in
`signoff/pending`.
"extracted" means dw_detector, dw_feedback and dw_ota simulated from their
extracted layout (capacitance only) with dw_reference, dw_threshold and
dw_comparator from their schematics, as signoff's notes say; the startup
and threshold benches hold no drawn block, so their figures are schematic.
Model figures come from the real-number model that the model bench builds
at each corner from runs of the extracted core, and logic and flow figures
have no corner. The first version's figures are in the same tables of the
CI runs of commits abdb7c1 (schematic), cc75b78 and 0b225c4 (extracted).

| Row | Limit | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| -45 dBm burst of bits 1 then 0 after trim, bit errors | 0 | extracted | 0 | 0 | 0 |
| Wake code wakes and its eight one-bit flips do not at -45 dBm, trials in error | 0 | model | 0 | 0 | 0 |
| Comparator toggles under 50 mV, 100 kHz square ripple on VBAT, no RF | 0 | extracted | 0 | 0 | 0 |
| Settling to 1% of a 0.2 V output step into the comparator (us) | 5 max | extracted | 2.81 | 4.09 | 1.73 |
| Phase margin of the baseband stage (deg) | 60 min | extracted | 86.4 | 88.4 | 82.8 |
| Reference current within 5% of final after a 10 us ramp, dw_reference alone with mirror loads (us) | 50 max | schematic | 20.8 | 32.8 | 17.7 |
| Rising trip point against target after trim, worst of 20 mismatch samples, each powered up first (mV) | 1.5 max | extracted | 0.84 (sample 8) |  |  |
| Trip point sigma before trim (mV, printed) |  | extracted | 3.83 |  |  |
| Current from both rails at 2.8 V and 27 C (uA) | 6 max | extracted | 2.70 |  |  |
| Model against extracted transistors, baseband amplitude of a -45 dBm single-bit burst (dB) | 1 max | model | 0.25 | 0.18 | 0.32 |
| Sensitivity, lowest RF level that wakes (dBm, stretch) | -50 | model | -51 | -51 | -50 |
| Supply rejection at 100 kHz, VBAT to AMP minus VTH (dB, stretch) | 40 min | extracted | 34.0 | 33.4 | 37.1 |
| Noise at AMP, a .noise estimate (mV rms, stretch) | 1 max | extracted | 0.91 | 0.83 | 1.04 |
| Self-checking correlator bench around the model, failed checks | 0 | logic | 0 |  |  |
| Outputs unknown after reset in Icarus | 0 | logic | 0 |  |  |
| Worst setup slack of the routed correlator, slow and fast with 5% derate (ns) | 0 min | flow | 998.75 |  |  |
| Worst hold slack of the routed correlator, slow and fast with 5% derate (ns) | 0 min | flow | 0.117 |  |  |
| Detailed-route violations of the correlator | 0 | flow | 0 |  |  |

The project holds the design to further rows of its own.

| Row | Limit | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| VTH minus the peak of AMP under the 50 mV ripple (mV) | 2 min | extracted | 5.81 | 6.07 | 5.88 |
| Comparator toggles with the ripple doubled to 100 mV | 0 | extracted | 0 | 0 | 0 |
| AMP 20 us after READY rises against READY held low, whole chain (mV) | 0.15 | extracted | 0.014 | 0.004 | 0.013 |
| The same with 1 aF more from READY to INN or to INP, the worse (mV) | 0.15 | extracted | 0.086 | 0.051 | 0.091 |
| Signed trim error plus the same sample's signed hold shift, worst of 20 samples (mV) | 1.5 | extracted | 0.95 (sample 8) |  |  |
| AMP from rest 0.5 ms after a 0.25 V, 80 us overload step at DETP (mV) | 2 | extracted | 0.053 | 0.001 | 0.677 |
| RX_N release minus rise delay, 10 us step of the -45 dBm size at DETP (us) | 3.0 | extracted | 1.21 | 1.75 | 0.71 |
| RX_N release minus rise delay, 0.25 V, 10 us step at DETP (us) | 3.0 | extracted | 2.31 | 2.92 | 1.60 |
| Input resistance at 403 MHz (kohm) | 50 min | extracted | 173 | 193 | 150 |
| Share of RFIN at the signal gate | 0.9 min | extracted | 0.934 | 0.942 | 0.923 |
| Largest threshold step between adjacent codes (mV) | 2 | schematic | 1.61 | 1.65 | 1.60 |
| Largest threshold step over 20 mismatch samples, mean plus 3 sigma (mV) | 2 | schematic | 1.81 |  |  |
| False wakes during a supply ramp, CODE 0xFF / 0xF0 | 0 | extracted | 0 / 0 | 0 / 0 | 0 / 0 |
| Carrier seen after a supply ramp at TRIM 00000, CODE 0xFF / 0xF0 | 0 | extracted | 0 / 0 | 0 / 0 | 0 / 0 |
| Cell up first and VDDL later, false wakes and carrier seen | 0 | extracted | 0 / 0 | 0 / 0 | 0 / 0 |
| AMP minus VREF 36 to 40 us after READY, junctions on INP and INN included (mV) | 10 | extracted | 0.25 | 0.19 | 0.39 |
| AMP minus VREF 20 us after READY in the trim bench's power-up, worst of 20 samples (mV) | 10 | extracted | 3.35 (sample 3) |  |  |
| Carrier seen in the same power-ups at TRIM 00000 | 0 | extracted | 0 |  |  |

Every row above is met but the two stretch rows of supply rejection and of
the noise at fast_hot, which `signoff/pending` lists with the parts not
built yet. The current is 2.20 uA from the cell and 0.50 uA from VDDL;
the current bench runs at a gmin of 1e-10 S, whose
current adds to the figure, so it is an upper bound. AMP minus VREF 36 to
40 us after READY is the settle bench's rest, with the junctions on INP and
INN in the netlist. A DC operating point of the stage did not
converge at any corner (failure note on the rest level with the junctions),
so the junctions' effect over seconds is not simulated; each of them sits
within a few millivolts of zero bias at rest by construction.

The figures over mismatch samples moved with commit 910a5c0 because its
added device XMRQ shifts the mismatch draws of the devices after it, so
its samples are other parts than before (failure note on READY after a
loss of the cell).

The release bench measures the drawn detector at its corner and the burst
bench prints the chain's levels at the peak of the burst (same run).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| detector output resistance (kohm, release bench) | 268 | 376 | 171 |
| DETP minus DETN for -45 dBm (mV, release bench's detector run) | 2.99 | 3.41 | 2.39 |
| RFIN (mV peak, burst) | 22.4 | 22.6 | 22.2 |
| DETP minus DETN (mV, burst) | 2.81 | 3.11 | 2.39 |
| AMP above rest (mV, burst) | 23.4 | 26.8 | 18.4 |
| trim code (burst, release) | 15 | 15 | 15 |

The burst bench integrates with gear at reltol 1e-3, which damps the
L-match's resonance, so its levels read low (failure note on gear damping
the L-match).

The drawn blocks have their own analog configurations, each SIGNOFF PASS
in the same CI run with DRC and LVS clean and every row met on the
extracted layout.

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| dw_detector | share of RFIN at the signal gate, 403 MHz | 0.9 min | 0.934 | 0.941 | 0.926 |
| dw_feedback | closed-loop gain Cin over Cf against 10 (%) | 2 | 1.64 | 1.51 | 1.83 |
| dw_feedback | READY to INN in the extracted layout (aF) | 0.5 | 0.000 | | |
| dw_feedback | READY to INP in the extracted layout (aF) | 0.5 | 0.000 | | |
| dw_ota | open-loop gain at 1 Hz (dB) | 66 min | 103.0 | 103.7 | 101.4 |
| each | largest distance from N+ to a substrate tie, LU.b (um) | 20 | 6.84, 3.00 and 4.50 | | |
| each | pairs of shapes closer than the wide-metal space allows | 0 | 0 | | |
| each | violations of the kit's antenna deck | 0 | 0 | | |

`signoff run signoff/powerup.toml` powers the whole chain up from 0 V, core
extracted, with VDDL up, TRIM 00000 and no RF, on a 10 us and on a 1 ms
cell ramp, at the three corners and at the two crossings that the
specification names for the block benches (slow_cold_rc_fast: ss, 0 C,
2.0 V, passives bcs; fast_hot_low_supply: ff, 70 C, 2.0 V, passives bcs).
It ended SIGNOFF PASS in the same CI run. At tt the mismatch samples are
the trim bench's 20 power-ups (rows above).

| Row | Limit | tt | slow_cold | fast_hot | slow_cold_rc_fast | fast_hot_low_supply |
|---|---|---|---|---|---|---|
| Phase margin of the stage while READY holds it (deg) | 60 min | 67.1 | 63.6 | 70.3 | 67.7 | 69.9 |
| AMP minus VREF 20 us after READY, 10 us ramp (mV) | 10 | 0.27 | 0.19 | 0.43 | 0.24 | 0.40 |
| The same, worst of 8 mismatch samples (mV) | 10 | | 3.17 (sample 3) | 3.68 (sample 3) | | |
| AMP minus VREF 20 us after READY, 1 ms ramp (mV) | 10 | 0.63 | 0.23 | 0.78 | | |
| Carrier seen at TRIM 00000, every run above | 0 | 0 | 0 | 0 | 0 | 0 |
| READY after the start of the 10 us ramp (us, printed) | | 117 | 200 | 64 | 108 | 66 |
| VBAT when READY rises on the 1 ms ramp (V, printed) | | 1.89 | 2.00 | 1.73 | | |
| AMP minus VREF 0.15 ms after the 1 ms ramp ends (mV, printed) | | -6.9 | -0.2 | -8.6 | | |

On the 1 ms ramp at tt and fast_hot READY rises before the cell has
reached its supply, VREF still climbs with the cell, and the stage's
high-pass brings AMP back to VREF over seconds; until then a part at
fast_hot needs up to 8.6 mV more at AMP to trip (failure note on the hold
mode's stability).

The same configuration loses the cell at rest: it falls to 0 V in 1 us,
stays there for 10 us or 1 ms and ramps back in 10 us, with TRIM 15 and no
RF, at the three corners. Every power-up empties READY's timer first,
whatever charge a loss left on it, so READY waits the timer's whole run
from the core's start after a loss as after a first power-up (failure note
on READY after a loss of the cell).

| Row, 10 us / 1 ms at 0 V | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| AMP minus VREF 20 us after READY (mV) | 10 | 0.27 / 0.27 | 0.19 / 0.19 | 0.43 / 0.43 |
| AMP minus VREF 0.5 ms after the cell is back (mV) | 10 | 0.24 / 0.24 | 0.19 / 0.19 | 0.43 / 0.43 |
| Carrier seen at TRIM 15 after the cell is back | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| READY's rise on the ramp back, over what the loss left on it (mV) | 100 | 35.5 / 28.4 | 21.4 / 32.1 | 64.5 / 21.6 |
| READY after the cell is back (us, printed) | | 106 / 109 | 183 / 193 | 54 / 55 |

While the cell ramps back after a loss, the start-up leg's SU holds READY
low until the core runs. On a 1 ms ramp after a loss (scratch runs, not
rows) READY still follows the cell while it is under about 1 V, before SU
turns that hold on; the stage is then held for the timer's whole run.

The CI run of commit 910a5c0 took 4730 s of signoff wall-clock on 8
cores, against the specification's aim of 30 minutes, which it misses
(pending row `ci-time`): the dogwatch sign-off took 3436 s for its rows and
1287 s for its planted faults, with the other four configurations beside it
on two cores (1960 s for the power-up configuration's rows). Summed over
the durations of its rows' runs, read from the file times in signoff's run
folders, the largest shares were the trim bench's 20 power-ups and trims
(7161 s), the three burst runs (5527 s), the model bench (2744 s) and the
hold shift's power-ups (2527 s), of 26299 s in all. The same sum was
21538 s in the CI run of commit 225b9c8 on the same machine earlier that
day, with the model bench run deck after deck: most commands simply ran
slower. The model bench now runs its decks side by side, and the planted
replica fault's model runs took 625 to 758 s against 757 to 1484 s
(failure note on the model bench's time-out).

`make overload-chain` ran at the three corners on commit 0d9b175 with the
burst bench's reltol of 1e-3, and the chain did not wake at any of them:
AMP stood 100, 52 and 121 mV below VREF before the code at tt, slow_cold
and fast_hot. Scratch runs of a 10 us overload at tt showed that shift to
be the integration's charge error, 11.5 mV at reltol 1e-3, 1.3 mV at 1e-4
and 0.01 mV at 1e-5 (failure note on charge drift under a strong carrier). The
target now runs at 1e-5, about 8 hours of one core a corner, and whether
the chain wakes after an overload is not recorded yet (pending row
`overload-chain`). Two cheaper settings were tried on the 10 us case at tt
with the core extracted: trapezoidal integration at 1e-4 left a 2.56 mV
shift and gear at 1e-4 1.20 mV, so neither replaces 1e-5. The stage-level
overload row above is met. A chain run of the burst bench's deck at
-20 dBm and reltol 1e-4 (tt, core extracted, trim code 16) decided bits 1
then 0 correctly, with AMP at the rail, 1.90 V above rest, and RX_N
released 5.4 us after the carrier (failure note on the model's release
after a strong bit).

`bench/crossings.tcl` ran the startup, input, settle, loop, threshold,
ripple, burst and powerup benches at the four corner crossings on commit
6ef2b90 with the core extracted, and every row was met
(`doc/crossings.rst`). The four crossings ran at once with two jobs each
(`tclsh bench/crossings.tcl -jobs 2 CROSSING`, then `-table` for the page),
21 to 28 minutes each. In the power-up AMP stood within 0.39 mV of VREF
1 us before READY at every crossing, with no carrier seen. On commit
16cd3ab the threshold bench at ff, 70 C, 2.8 V with passives wcs had
stopped on its time step, which its 50 ns maximum step of commit 6ef2b90
removed (failure note on the threshold bench's time step). The crossings
were not run again on commit 910a5c0, whose XMRQ changes READY's buffer
during every power-up.

## Getting started

```
make            # build the correlator views and the drawn core, then the -45 dBm burst at tt
make test       # tcltest suites and the correlator's Icarus benches
```

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice 45, Icarus Verilog, Yosys, Magic, KLayout
with its Python module (`$PYTHON_EXE`, else `python3`), OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, tcllib, and the IHP SG13G2 kit
under `$PDK_ROOT`. `make plots` also needs gnuplot (Debian's gnuplot-nox),
which CI does not run. `signoff run signoff/dogwatch.toml` runs every bench
at the three corners and the mismatch samples, and holds each figure to its
limit. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every miss is listed in `signoff/pending`, which also
lists every part of the specification that is not built yet.

| Command | What it does |
|---|---|
| `make build` | the correlator's vvp for d_cosim, its standard-cell gate netlist and the drawn core's GDS |
| `make layout` | the GDS of dw_detector, dw_feedback and dw_ota in `build/layout/`, one Magic script each |
| `make pictures` | the PNG of each drawn block beside its script in `layout/` |
| `make antenna` | the kit's antenna deck on each drawn block, reports in `build/antenna/` |
| `signoff run signoff/dw_ota.toml` | DRC, LVS, extraction and the rows of one drawn block (also dw_detector, dw_feedback) |
| `make sim BENCH=settle CORNER=slow_cold` | one bench at one corner |
| `make signoff` | `signoff run signoff/dogwatch.toml` |
| `make crossings JOBS=4` | the shortest benches and the power-up at the four corner crossings, outside CI, one crossing after another (21 to 28 minutes a crossing at two jobs, with the four crossings run at once on eight cores); writes `doc/crossings.rst` |
| `signoff run signoff/powerup.toml` | the whole chain's power-up on 10 us and 1 ms cell ramps, with the hold mode's margin, at five corners and 16 mismatch samples, and after the cell at rest is lost for 10 us or 1 ms, at three corners (about 15 minutes on two cores) |
| `make sim BENCH=model CORNER=slow_cold` | the model bench at one corner: block runs, the model's parameters, then wake codes, sensitivity and agreement (646 s at slow_cold on an idle machine, with its runs side by side on up to three cores: failure note on the model bench's time-out) |
| `make sim BENCH=logic` | the correlator's bench around the model and its reset test in Icarus (seconds) |
| `make sim BENCH=flow` | the correlator through OpenROAD-flow-scripts on ihp-sg13g2 with `flow/run.tcl` (about 1.5 minutes) |
| `make plots RUN=DIR NAME="..."` | the datasheet's plots in `doc/plots/` from a finished sign-off run in the checkout DIR |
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

| Cell | File | Current at tt | Layout | Area (um^2) |
|---|---|---|---|---|
| dw_reference | `cells/dw_reference.spice` | 0.36 uA | not drawn | |
| dw_detector | `cells/dw_detector.spice` | 0.30 uA | `layout/dw_detector.tcl` | 2250 |
| dw_feedback | `cells/dw_feedback.spice` | none | `layout/dw_feedback.tcl` | 5947 |
| dw_ota | `cells/dw_ota.spice` | 1.10 uA, and I_u (about 0.05 uA) in its output source's diode | `layout/dw_ota.tcl` | 2591 |
| dw_threshold | `cells/dw_threshold.spice` | 0.20 uA | not drawn | |
| dw_comparator | `cells/dw_comparator.spice` | 0.17 uA | not drawn | |
| dw_correlator | `rtl/dw_correlator.sv` | 0.11 uA from VDDL, idle | routed by `flow/run.tcl`, GDS in the run folder | 2947 of cells |

`cells/dw_analog.spice` joins the analog cells with estimated loads for the
wires between blocks (INP, INN, DETP, DETN, AMP, VTH, READY, VREF, BN, BP),
taken from the floorplan sketch in `doc/floorplan.rst` until the macro is
assembled. The extracted blocks carry only the wiring inside them.
The block currents come from hand runs of each block's schematic at tt: the
detector's with an ideal 50 nA bias in place of dw_reference, the
correlator's from its gate netlist on the kit's transistors with the clock
running. Those hand runs predate the output diode that dw_ota gained for
the ripple repair, whose I_u is taken from the sizing and was not run on
its own, and the comparator's adds the 10 nA of its clamp, from two scratch
runs of the current bench with and without it. dw_reference's figure is
a hand run of its schematic after the timer's own bias of commit 7dd9512
(0.343 uA before it). The current bench gives 2.70 uA at tt for the whole
chain with the core extracted (CI run of commit 910a5c0). The areas are
signoff's figures of the drawn cells. The production trim is
`trim/trim.tcl`, and its trials in simulation are `trim/sim.tcl`. The
datasheet is `doc/datasheet.rst`, with its plots in `doc/plots/` made by
`make plots` from the CI run of commit 910a5c0. The design review and its
coverage are in `doc/design_review.rst`, and each design failure met so
far has a note in `doc/failures/`.

The drawn blocks, from their GDS (`make pictures`):

![dw_detector](layout/dw_detector.png)

![dw_feedback](layout/dw_feedback.png)

![dw_ota](layout/dw_ota.png)

## Layout

Each drawn block is one Magic script in `layout/`, run headless with the
kit's start-up file by `make layout`. The scripts place the kit's own
device generators (`sg13g2::sg13_hv_nmos`, `sg13_hv_pmos`, `cap_cmim`,
`rhigh`) through `layout/common.tcl` and draw their wiring as rectangles.
Magic leaves the nSD and EXTBlock layers out of rhigh, so
`layout/rhigh_layers.py` adds them over each resistor body before the GDS
is signed off. The GDS goes to `build/layout/` and is never committed.

| Block | Matching |
|---|---|
| dw_detector | arm transistors as four 4/1 um fingers A B B A between two dummies; current sinks A B B A between dummies; the two 14 um coupling capacitors mirrored side by side between dummy plates, both gates on the upper plates; the two 96 um gate resistors as nine mirrored strips each between dummy strips; BN, VSS, DETP, DETN, VSS and VBAT bars between the rows, DETP and DETN both 31.6 um long; substrate ties as six strips beside the transistor rows and the resistors |
| dw_feedback | 22 unit capacitors of 5 um (ten Cin and one Cf a side) in a 3 x 8 core with two dummies, inside a ring of 26 dummies, every dummy on VREF; the P half the mirror image of the N half, the Cin units of both sides on one centroid and XCFN and XCFP beside it, point-symmetric about it, with VREF strips round both; INN, DETN, AMP, VSS, VREF, DETP and INP side by side on the edge that faces dw_ota; READY outside the ring, each hold switch's gate contacted at its source end behind a Metal1 shield on its well's net; the input limit XML with its own substrate tie and the three AMP load units in the pin channel; the hold resistance XSR0 and XSR1 as two vertical 50 um channels between READY and the ring, in one n-well with XSN and with a second well tie, and XSN's three HN units in a column beside them |
| dw_ota | input pair as ten 3.33 um fingers D A A B B B B A A D in one n-well on TAIL; load mirror as six rows D A B B A D; XMPB and the five 0.4 um fingers of XM7 as ten rows D A A A B D A D A D, whose centroids coincide; the tail as 17 fingers of 2 um in rows of 9 and 8; the 112.6 um zero resistor as eight strips in series |

Each script states its matching patterns once, draws from them, and stops
with an error when the groups of a pattern do not share one centroid, or
when a mirrored pair is not mirrored (`layout::check_centroid` and
`layout::check_mirror` in `layout/common.tcl`). The device row of
dw_feedback is a list of devices placed with their mirror images.

`make antenna` runs the kit's KLayout antenna deck on each drawn block
(`layout/antenna.tcl`, one thread, reports in `build/antenna/`), and each
analog configuration holds the count of violations to zero (row
`antenna`). signoff's own DRC runs no antenna rules, and no density deck
runs on these cells. `layout/coupling.tcl` reads the capacitance between two
nets from the extracted netlist, which the dw_feedback configuration holds
for READY against INN and INP (rows `ready_inn` and `ready_inp`, at most
0.5 aF each).


`layout/rules.tcl` measures two of the kit's rules on each GDS, as the
project's own check beside the kit's DRC deck: the largest distance from
any part of an N+ area outside an n-well to a substrate tie (LU.b, at most
20 um) and the pairs of separate shapes closer than the space beside a wide
line allows (0.22 um beside Metal1 over 0.3 um wide, 0.24 um beside Metal2
to Metal5 over 0.39 um, each over a run above 1 um; 0.6 um where width and
run pass 10 um; 5 um beside TopMetal2 over 5 um wide, run above 50 um).
It samples the N+ areas on a 0.05 um grid, so a distance reads at most
0.04 um short, and it does not look at notches within one shape, which the
kit's deck still judges. dw_feedback's only N+ area outside a well is the
input limit XML, beside its own tie, and no block uses TopMetal2. The planted fault
`tests/faults/detector_tie_far.patch` draws the ties of the detector's two
transistor rows at the top of the cell, and the LU.b row of
`signoff/dw_detector.toml` then fails (`tclsh layout/rules.tcl` on a
patched copy of commit 852b7df reads 29.65 um). Moving any one tie strip
alone leaves every N+ area within about 13.5 um of another (a hand estimate
while drawing), so the fault moves the three.

## Operation

The beta multiplier sets a unit current of 50 nA at tt that scales as
n Ut / R of rhigh. The detector's two source followers sit in weak
inversion, so the signal arm's average source voltage rises by about
A^2/(4 n^2 Ut) for a gate amplitude A, while the replica arm cancels supply
and temperature. The baseband stage amplifies DETP minus DETN by ten around
VREF. The comparator trips when AMP exceeds VTH, which the trim places 7 mV
above rest.

While READY is low the comparator's output is held low and the stage is
held at its rest: XSP ties INP to VREF, and XSN closes the amplifier from
AMP to INN through the hold resistance XSR0 and XSR1, about 25 Mohm. Above
about 10 kHz Cf carries that loop as in use, so the hold mode has the
stage's own margin instead of a unity-gain loop's, and it follows the
supply ramp and the bias settling without ringing. READY's timer in
dw_reference runs only once the cell stands above VREF by a gate-source
voltage and a saturation voltage, the input pair's headroom, and READY
rises when the timer has run, once the reference and the detector have
settled: 117 us after the start of a 10 us ramp at tt (64 to 200 us over
the five corners of the power-up configuration), and at VBAT 1.73 to
2.0 V on a 1 ms ramp. The timer's leaker takes its gate from the start-up
leg's SU, which is high until the core runs, so every power-up empties the
timer first, also one that follows a short loss of the cell, and this holds
then too. The timer's first stage has a bias of its own, so
that its decision does not move VREF while the hold follows it.

READY rises in about 2 ns from a buffer whose last stage runs from VBAT
through 2 Mohm into 2 pF, so that the hold switches open fast, leaving AMP
within 0.15 mV of where they held it, while supply ripple reaches their
gates only through that filter. The two input nodes carry the same
capacitance (INN has a copy of XRP's gate load), so that the switches'
charge moves INN and INP alike. AMP has three unit capacitors to VSS, so
that READY's edge, which reaches AMP through XSN's gate over its well,
drives little charge into INN while XSN is closing, and XSN's source HN
has three more, which take the charge that READY's edge drives into it
behind the hold resistance.

TRIM = 00000 places the trip point about 30 mV above rest, and each higher
code lowers it by 1.6 mV. The production trim holds the part at 27 C and
2.8 V, applies the step that a threshold-level burst makes at the amplifier
input plus half a code step, and searches for the lowest code that trips,
in at most six trials.

INP and INN are held only by the pseudo-resistors, which pass femtoamperes,
so every junction on them sets their rest level. No n-well sits on either
node: XRP's well is on VREF and XRN's and the hold switches' wells are on
AMP and VREF, so the p+ diffusions that remain on INP and INN sit within a
few millivolts of zero bias at rest. Neither the PSP model nor Magic's
extraction gives these junctions their leakage, so every bench that holds
dw_feedback adds the kit's p+ to n-well diode (dpantenna) at the drawn area
and perimeter of each diffusion (`cells/dw_junctions.spice`) and runs at a
gmin of 1e-15 S with a charge tolerance of 0.01 fC (`bench/gmin.inc`; the
burst bench, at reltol 1e-3, takes 10 fC). A
bench without the diodes or the gmin stops with a message naming what is
missing.

A strong carrier would drive the stage into its rail and INP 0.22 V above
VREF, which forward biases XRP's source against its well. An input-side
limit prevents both. XML, an nMOS from DETP to DETN with its gate on AMP,
sinks DETP's excess current once AMP is about 0.5 V above rest, so a
-20 dBm carrier leaves DETP minus DETN near 70 mV, AMP off its rail and INP
within 0.14 V of VREF. At rest XML conducts picoamperes and takes about 1%
of the -45 dBm signal at fast_hot. In dw_comparator a clamp keeps the
preamplifier's node NB about 0.2 V above its balanced level under a strong
carrier instead of at VBAT, so the comparator releases sooner after a
strong bit.

## Model

`model/dw_chain.sv` is a real-number model of the chain from the RF source
to RX_N. The detector gives DETP minus DETN as k A^2 / sqrt(1 + (A/A_k)^2)
for a carrier peak A at RFIN, behind a single pole. The stage amplifies the
detector's output less its high-pass baseline, settles with one time
constant, slews at its own rates and clips at its swing. The comparator
trips at VTH above rest with its hysteresis and delays, and sees the supply
ripple through the supply rejection and the noise at AMP, a seeded sequence
scaled to the `.noise` estimate. Its defaults are the model bench's figures
at tt, so the correlator bench can use it as it is.

The model bench (`bench/model.tcl`) takes every parameter from simulations
that it runs at its own corner with the core extracted: a detector sweep
from -51 to -27 dBm with short carriers through the source and the L-match,
steps of 2.5 mV and 0.25 V at DETP through the detector's output resistance,
a ramp across the trip point after the production trim, two 2 ms runs for
the high-pass corner, the supply rejection at 100 kHz and the noise bench.
It then runs the code 0xB5 and its eight one-bit flips at three clock
phases and four noise seeds, the sensitivity sweep from -60 dBm in 1 dB
steps, and a -45 dBm single bit, which it compares with its own transistor
run of the same bit. The carrier decks use trapezoidal integration,
because gear damps the L-match's resonance (failure note on gear damping
the L-match). At tt the high-pass corner lies below what a 2 ms run
resolves, and the model takes the bound.
The model leaves out the pseudo-resistors' fast recovery after a strong
carrier (failure note on the model's baseline after strong bursts).

| Parameter (model bench, CI of 0b225c4, first version) | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code | 16 | 16 | 16 |
| RFIN over the source's open-circuit peak | 6.976 | 7.007 | 6.924 |
| detector gain k (1/V) | 4.889 | 5.527 | 3.946 |
| detector knee (mV) | 117.6 | 105.9 | 141.0 |
| detector output pole (ns) | 130 | 186 | 85 |
| stage gain | 10.05 | 10.03 | 9.97 |
| settling time constant, up / down (us) | 0.574 / 0.565 | 0.804 / 0.791 | 0.368 / 0.380 |
| slew rate, up / down (V/us) | 0.61 / 2.13 | 0.31 / 0.96 | 1.37 / 3.44 |
| swing of AMP above rest (mV) | 1900 | 1074 | 1909 |
| high-pass corner (Hz) | below 0.0808 | 0.154 | 4.38 |
| rising trip point above rest (mV) | 6.70 | 6.78 | 6.75 |
| hysteresis (mV) | 3.01 | 2.62 | 3.80 |
| comparator delay, rise / fall (us) | 0.44 / 1.08 | 0.53 / 1.45 | 0.31 / 0.68 |
| supply rejection at 100 kHz (dB) | 34.5 | 33.2 | 37.8 |
| noise at AMP, a .noise estimate (mV rms) | 0.94 | 0.86 | 1.06 |
| AMP for a -45 dBm bit, transistors / model (mV) | 28.5 / 29.6 | 32.5 / 33.5 | 22.6 / 23.5 |

## Correlator and its flow

`bench/logic.tcl` compiles the correlator's own benches in signoff's run
folder. The main bench drives RX_N from the chain model (at -45 and
-20 dBm) and checks the wake code, other codes, each one-bit flip, ten
clock phases, a final 1 stretched into the next code, long idle periods
with the clock gated, and a reset in the middle of a frame. The majority
and arming checks drive RX_N directly, because they need exact sample
counts. The reset bench fails on any X or Z output after reset.
`make test` runs the same benches with RX_N driven directly.

`flow/run.tcl` runs OpenROAD-flow-scripts on dw_correlator for ihp-sg13g2
with `flow/config.mk` and `flow/dw_correlator.sdc`: the slow and fast
Liberty corners, a 5% derate early and late, the 800 kHz clock, a 150 um
die with a 110 um core, fill cells without decaps, one thread and OR_SEED
1. The library clock gate sg13g2_lgcp_1 is on the platform's do-not-use
list, so the bench fails when it is missing from the routed netlist. The
slacks and the route violations are read from the flow's own metrics. In
the CI run of 0b225c4 the routed correlator held 194 standard cells
(26 flip-flops and the clock gate among them) in 2947 um^2, besides the
fill cells. Setup slack is set by the SDC's input and output delays of 20%
of the period. The flow's power report, at OpenSTA's default activity with
the clock ungated, gives 3.3 uW, an upper bound for a correlator in a
frame. The current bench simulates the idle correlator on transistors.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project
and runs the named row there at every corner. Results from the CI run of
commit 910a5c0.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/startup_gate_to_drain.patch` | the start-up device's gate on its own drain in dw_reference | `startup`: the reference never starts, no settling time at any corner |
| `tests/faults/replica_cap.patch` | the replica arm's gate capacitor XCR with its lower plate on the signal gate, in the schematic and drawn alike (LVS matches) | `wake_code`: the right code never wakes, 12 trials in error at each corner |
| `tests/faults/detector_tie_far.patch` | the detector's transistor-row ties drawn above the resistor bank | `lu_b` in `signoff/dw_detector.toml` |
| `tests/faults/majority_4.patch` | a bit decided 1 on 4 carrier samples of 8 | `logic_bench`: 34 failed checks |
