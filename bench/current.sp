current: idle current from the cell and the 1.2 V rail, correlator on transistors
.include ../cells/dw_reference.spice
.include ../cells/dw_detector.spice
.include ../cells/dw_feedback.spice
.include ../cells/dw_ota.spice
.include ../cells/dw_threshold.spice
.include ../cells/dw_comparator.spice
.include ../cells/dw_analog.spice
.include ../build/rtl/dw_correlator_gates.spice
.include lmatch.inc
.param vdd=2.8 vlogic=1.2

vbat vbat 0 {vdd}
vddl vddl 0 {vlogic}
xa vbat 0 vddl rfin t0 t1 t2 t3 t4 rx_n dw_analog

.include terminated.inc

.include code14.inc

* correlator gate netlist on the kit's standard cells, CODE 0xB5
vclk clk 0 pulse(0 {vlogic} 0.3u 5n 5n 620n 1.25u)
vrst rst_n 0 pwl(0 0 1u 0 1.01u {vlogic})
xcorr clk rst_n rx_n vddl 0 vddl vddl 0 vddl 0 vddl wake strobe
+ b7 b6 b5 b4 b3 b2 b1 b0 vddl 0 dw_correlator

* The standard cells stop the sparse solver with 'timestep too small' at
* clock edges, and KLU with gear or with trapezoidal integration alone at a
* falling edge too. KLU, trapezoidal integration, reltol 1e-3 and gmin 1e-11
* ran through until the comparator's clamp and the redrawn stage came in;
* since then only gmin 1e-10 runs through (failure note on gmin in the
* power-up runs). gmin's 280 pA a junction at 2.8 V is far below the
* microamperes measured, and it adds to them, so the figure is an upper
* bound.
.options klu method=trap gmin=1e-10 reltol=1e-3

.control
* the junctions on INP and INN and their gmin; a deck without them stops here
let junction_gmin = $gmin
let junction_area_um2 = @d.xa.xj.xdrp.d1[area]
print junction_gmin junction_area_um2

save i(vbat) i(vddl) v(wake)
* READY, released at t = 0, is within 1% of VBAT by about 20 us
tran 10n 30u
meas tran ibat avg i(vbat) from=26u to=30u
meas tran ilogic avg i(vddl) from=26u to=30u
let cell_ua = -ibat * 1e6
let logic_ua = -ilogic * 1e6
let supply_ua = cell_ua + logic_ua
print cell_ua logic_ua supply_ua
.endc
.end
