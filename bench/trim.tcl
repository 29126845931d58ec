# trim: one mismatch sample powered up as on the tester, then its production
# trim at 27 C and 2.8 V from the state that the power-up left, and its
# rising trip point above rest, trimmed and at the nominal code

source [file join [file dirname [info script]] .. trim sim.tcl]

set powerup [trim::chain_powerup]
dict for {name value} $powerup {
    puts "$name = $value"
}
puts "detector_kohm = [expr {[trim::chain_calibrate] / 1000.0}]"

set code [trim::search trim::chain_trial]
# The trimmed trip point lies near the 7 mV target, so 0 to 12 mV over
# 200 us (0.06 mV/us) reaches it. The untrimmed one lies within about
# 3 sigma of it on either side, below rest too, so it takes -12 to 24 mV at
# 0.25 mV/us, which reads a few tenths of a millivolt high.
set trip [trim::chain_trip_mv $code 0 12 200e-6]
set untrimmed [trim::chain_trip_mv $trim::nominal_code -12 24 144e-6]

puts "trim_code = $code"
puts "trip_mv = $trip"
puts "trip_error_mv = [expr {abs($trip - $trim::target_mv)}]"
puts "untrimmed_trip_mv = $untrimmed"

# trip error in use, signed error after trim plus this part's hold shift
set shift [dict get $powerup hold_shift_signed_mv]
puts "trip_error_signed_mv = [expr {$trip - $trim::target_mv}]"
puts "trip_error_in_use_mv = [expr {abs([trim::in_use_error_mv $trip $shift])}]"
