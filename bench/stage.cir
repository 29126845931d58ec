* stage, threshold and comparator, driven as the detector drives them
* params: vdet rdet trim0..trim4

vbat vbat 0 {vdd}
vddl vddl 0 {vlogic}
xref vbat 0 bn bp vref ready dw_reference
xfb detp detn inp inn amp vref ready 0 dw_feedback
xota vbat 0 inp inn amp bn bp dw_ota
xth vbat 0 vddl bp vref t0 t1 t2 t3 t4 vth dw_threshold
xcmp vbat vddl 0 bn amp vth ready rx_n dw_comparator

* detector output: its resistance and its own capacitance; the deck that
* includes this drives sp with the tester's step or a ramp
rdp sp detp {rdet}
cdp detp 0 0.2p
vdn sn 0 {vdet}
rdn sn detn {rdet}
cdn detn 0 0.2p

* trim pins from the 1.2 V rail through a driver's resistance
vtr0 tr0 0 {vlogic * trim0}
rtr0 tr0 t0 1k
vtr1 tr1 0 {vlogic * trim1}
rtr1 tr1 t1 1k
vtr2 tr2 0 {vlogic * trim2}
rtr2 tr2 t2 1k
vtr3 tr3 0 {vlogic * trim3}
rtr3 tr3 t3 1k
vtr4 tr4 0 {vlogic * trim4}
rtr4 tr4 t4 1k

* The stage's DC loop closes only through the femtoampere pseudo-resistors,
* which Newton cannot solve, and the trim level shifters and the comparator
* are latches, so the deck that includes this holds READY low and every latch
* in its state for the operating point (bench::held_latches), releasing them
* at t = 0 as at the end of a power-up.
