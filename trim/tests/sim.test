package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. sim.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases trim]

# measures of the two power-ups in V and s, with names for the order of
# trim::powerup_figures
proc figures {args} {
    set measures [dict create ready_at 120e-6 swing_high 0.9005 swing_low 0.9001 \
        offset_rest 0.0019 offset_before 0.0014 held_rest 0.0018 held_before 0.0014 rx_min 1.2 vlogic 1.2]
    set measures [dict merge $measures $args]
    trim::powerup_figures {*}[dict values $measures]
}

test figures-1 {READY from the start of the ramp, swing and rest in mV} -body {
    set result [figures]
    list [format %.1f [dict get $result ready_us]] [format %.2f [dict get $result swing_mv]] \
        [format %.2f [dict get $result rest_offset_mv]] [dict get $result carrier_seen]
} -result {115.0 0.40 1.90 0}

test figures-2 {a rest below VREF reads as its size, the shift keeps its sign} -body {
    set result [figures offset_rest -0.0031 held_rest -0.0030]
    list [format %.2f [dict get $result rest_offset_mv]] [format %.3f [dict get $result hold_shift_signed_mv]]
} -result {3.10 -0.100}

test figures-3 {the shift is released minus held, in both orders} -body {
    list [format %.3f [dict get [figures offset_rest 0.0019 held_rest 0.0016] hold_shift_signed_mv]] \
        [format %.3f [dict get [figures offset_rest 0.0016 held_rest 0.0019] hold_shift_signed_mv]]
} -result {0.300 -0.300}

test figures-4 {carrier is RX_N below half the logic rail} -body {
    list [dict get [figures rx_min 0.66] carrier_seen] [dict get [figures rx_min 0.54] carrier_seen] \
        [dict get [figures rx_min 0.0] carrier_seen]
} -result {0 1 1}

test figures-5 {runs apart before READY are not one part, and fail} -body {
    figures offset_before 0.0024
} -returnCodes error -match glob -result {trim: the released and held power-ups differ by 1 mV before READY*}

test figures-6 {a garbled measure fails} -body {
    figures offset_rest nan
} -returnCodes error -match glob -result {*}

test resistance-1 {a 2 nA step that moves DETP by 0.536 mV is 268 kohm} -body {
    format %.0f [trim::step_resistance 0.0010 0.001536 2e-9]
} -result 268000

test resistance-2 {a step the wrong way fails} -body {
    trim::step_resistance 0.001536 0.0010 2e-9
} -returnCodes error -match glob -result {trim: a 2e-09 A step moved DETP minus DETN by -0.000536 V*}

test resistance-3 {no step at all fails} -body {
    trim::step_resistance 0.0010 0.0010 2e-9
} -returnCodes error -match glob -result {*not the step of a detector}

test state-1 {every node of the chain and RX_N at the last point, the bench's nodes and internal nodes left out} -body {
    trim::state_lines [file join $cases powerup_state_raw.txt]
} -result {{.ic v(rx_n)=1.200000000000000e+00} {.ic v(xa.amp)=9.012000000000000e-01} {.ic v(xa.xfb.xcn0.1)=6.003000000000000e-01}}

test state-2 {a raw file without the chain fails} -body {
    trim::state_lines [file join $cases stage_state_raw.txt]
} -returnCodes error -match glob -result {trim: *stage_state_raw.txt holds no node of the chain}

test state-3 {a file that is not a raw file fails} -body {
    trim::state_lines [file join $cases garbled.data]
} -returnCodes error -match glob -result {bench: cannot read the variables of *garbled.data}

cleanupTests
