# trim: production trim of one mismatch sample at 27 C and 2.8 V, then its
# rising trip point above rest, trimmed and at the nominal code

source [file join [file dirname [info script]] .. trim sim.tcl]

set code [trim::search trim::sim_trial]
# the trimmed trip point lies near the 7 mV target, so a 12 mV ramp over
# 200 us (0.06 mV/us) reaches it; the untrimmed one may lie anywhere up to
# about 20 mV, so it takes 25 mV over 100 us (0.25 mV/us), which reads a few
# tenths of a millivolt high
set trip [trim::sim_trip_mv $code 12 200e-6]
set untrimmed [trim::sim_trip_mv $trim::nominal_code 25 100e-6]

puts "trim_code = $code"
puts "trip_mv = $trip"
puts "trip_error_mv = [expr {abs($trip - $trim::target_mv)}]"
puts "untrimmed_trip_mv = $untrimmed"
