powerup_coupled: hold shift with 1 aF more from READY to INN, and to INP, TRIM 14, no RF
.include ../cells/dw_reference.spice
.include ../cells/dw_detector.spice
.include ../cells/dw_feedback.spice
.include ../cells/dw_ota.spice
.include ../cells/dw_threshold.spice
.include ../cells/dw_comparator.spice
.include ../cells/dw_analog.spice
.include gmin.inc
.include lmatch.inc
.param vdd=2.8 vlogic=1.2

* cell from 0 V in 10 us, logic rail up
vbat vbat 0 pwl(0 0 5u 0 15u {vdd})
vddl vddl 0 {vlogic}

* trim pins at code 14 through a driver's resistance
vtr0 tr0 0 0
rtr0 tr0 t0 1k
vtr1 tr1 0 {vlogic}
rtr1 tr1 t1 1k
vtr2 tr2 0 {vlogic}
rtr2 tr2 t2 1k
vtr3 tr3 0 {vlogic}
rtr3 tr3 t3 1k
vtr4 tr4 0 0
rtr4 tr4 t4 1k

* The two capacitors stand for wiring that the layout may leave between READY
* and an input node. They are ideal because they model a parasitic, not a
* device of the macro.
xn vbat 0 vddl rfin_n t0 t1 t2 t3 t4 rx_n dw_analog
cready_inn xn.ready xn.inn 1a
xp vbat 0 vddl rfin_p t0 t1 t2 t3 t4 rx_p dw_analog
cready_inp xp.ready xp.inp 1a

* reference chain held as before READY, as in the powerup_trimmed bench
xh vbat 0 vddl rfin_h t0 t1 t2 t3 t4 rx_h dw_analog
rhold xh.xref.r1 0 10

* each RF port terminated through its own L-match
rsrc_n src_n 0 50
lcoil_n src_n coil_n {lmatch_l}
rcoil_n coil_n rfin_n {lmatch_r}
cmatch_n rfin_n 0 {lmatch_c}
rsrc_p src_p 0 50
lcoil_p src_p coil_p {lmatch_l}
rcoil_p coil_p rfin_p {lmatch_r}
cmatch_p rfin_p 0 {lmatch_c}
rsrc_h src_h 0 50
lcoil_h src_h coil_h {lmatch_l}
rcoil_h coil_h rfin_h {lmatch_r}
cmatch_h rfin_h 0 {lmatch_c}

* inverter input load on each RX_N
crx_n rx_n 0 10f
crx_p rx_p 0 10f
crx_h rx_h 0 10f

.control
save v(xn.ready) v(xp.ready) v(xh.ready) v(xn.amp) v(xn.vref) v(xp.amp) v(xp.vref) v(xh.amp) v(xh.vref)
tran 20n 300u 0 50n uic
meas tran ready_n when v(xn.ready)=1.0 rise=1
meas tran ready_p when v(xp.ready)=1.0 rise=1
meas tran ready_held max v(xh.ready) from=0 to=300u

* AMP minus VREF 20 us after READY, each chain against its own VREF
let at_n = ready_n + 20u
let at_p = ready_p + 20u
let released_n = v(xn.amp) - v(xn.vref)
let released_p = v(xp.amp) - v(xp.vref)
let held = v(xh.amp) - v(xh.vref)
meas tran shifted_n find released_n at=at_n
meas tran held_n find held at=at_n
meas tran shifted_p find released_p at=at_p
meas tran held_p find held at=at_p
let hold_shift_inn_mv = 1e3 * (shifted_n - held_n)
let hold_shift_inp_mv = 1e3 * (shifted_p - held_p)
let worst_inn = abs(hold_shift_inn_mv)
let worst_inp = abs(hold_shift_inp_mv)
let hold_shift_coupled_mv = (worst_inn ge worst_inp) * worst_inn + (worst_inn lt worst_inp) * worst_inp
print ready_held hold_shift_inn_mv hold_shift_inp_mv hold_shift_coupled_mv
.endc
.end
