# burst: trim at 27 C, then from the operating point a -45 dBm burst of
# bits 1 then 0 at 100 kb/s through the 50 ohm source and the L-match,
# decided by the correlator through d_cosim

source [file join [file dirname [info script]] .. trim sim.tcl]

set folder [bench::env SIGNOFF_DIR]
set code [trim::search trim::sim_trial]
bench::link_correlator

# open-circuit amplitude of a 50 ohm source that delivers -45 dBm
set source_peak [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, -45.0 / 10.0))}]
set start 17e-6
set bit 10e-6

set deck [file join $folder burst.sp]
set text [bench::chain_deck "burst at the corner" $code]
append text "vbat vbat vbat_dc 0\n"
append text "venv env 0 pwl(0 0 $start 0 [expr {$start + 20e-9}] 1 [expr {$start + $bit}] 1 [expr {$start + $bit + 20e-9}] 0)\n"
append text "brf src_open 0 v = $source_peak * v(env) * sin(2 * pi * 403e6 * time)\n"
append text "rsrc src_open src 50\n"
append text [bench::correlator 0xB5]
# Steps follow the truncation error: fine under the carrier, coarse before
# and after it. reltol 1e-3 halves the run against the project's 1e-4, and
# ngspice's own charge tolerance in place of the stage benches' takes it from
# 21 to 16 minutes at tt; the run starts from a held operating point, where
# the junction diodes never stopped it.
append text ".options reltol=1e-3 chgtol=1e-14\n"
append text ".control\n"
append text "save v(rfin) v(xa.detp) v(xa.detn) v(xa.amp) strobe_out b0 wake_out\n"
append text "save v(xa.vth) v(rx_n)\n"
append text "tran 5n [expr {$start + 2.5 * $bit}]\n"
append text "meas tran rfin_peak max v(rfin) from=[expr {$start + 5e-6}] to=[expr {$start + $bit}]\n"
append text "let det = v(xa.detp) - v(xa.detn)\n"
append text "meas tran det_rest avg det from=[expr {$start - 4e-6}] to=$start\n"
append text "meas tran det_peak max det from=$start to=[expr {$start + $bit}]\n"
append text "meas tran amp_rest avg v(xa.amp) from=[expr {$start - 4e-6}] to=$start\n"
append text "meas tran amp_peak max v(xa.amp) from=$start to=[expr {$start + $bit}]\n"
append text "wrdata [file join $folder strobe.data] v(strobe_out) v(b0)\n"
append text "wrdata [file join $folder chain.data] v(rfin) det v(xa.amp) v(xa.vth) v(rx_n)\n"
append text ".endc\n.end\n"
bench::spit $deck $text

set log [bench::ngspice $deck]
lassign [trim::read_pair [file join $folder strobe.data]] strobe b0
set decided [bench::strobed_bits $strobe $b0]

# bits 1 then 0; a bit that was never decided is an error
set errors 0
foreach expected {1 0} index {0 1} {
    if {$index >= [llength $decided] || [lindex $decided $index] != $expected} {
        incr errors
    }
}
puts "trim_code = $code"
puts "decided_bits = [llength $decided]"
puts "rfin_mv = [expr {[bench::value $log rfin_peak] * 1e3}]"
puts "det_mv = [expr {([bench::value $log det_peak] - [bench::value $log det_rest]) * 1e3}]"
puts "amp_mv = [expr {([bench::value $log amp_peak] - [bench::value $log amp_rest]) * 1e3}]"
puts "bit_errors = $errors"
