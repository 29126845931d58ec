package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. trim.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases trim]

proc fake_part {first} {
    return [list apply {{first code} {expr {$code >= $first}}} $first]
}

proc counting_part {first} {
    return [list apply {{first code} {incr ::trials; expr {$code >= $first}}} $first]
}

# a wave of time value pairs from two lists
proc wave {times values} {
    set out {}
    foreach time $times value $values {
        lappend out $time $value
    }
    return $out
}

test step-1 {the trial step is target over gain plus half a step} -body {
    format %.4f [trim::step_mv]
} -result 0.7800

test search-1 {every first tripping code is found exactly} -body {
    set wrong {}
    for {set first 0} {$first < 32} {incr first} {
        set found [trim::search [fake_part $first]]
        if {$found != $first} {
            lappend wrong "$first->$found"
        }
    }
    set wrong
} -result {}

test search-2 {a part that never trips is an error} -body {
    trim::search [fake_part 32]
} -returnCodes error -result {trim: the comparator does not trip even at code 31}

test search-3 {six trials at most} -body {
    set ::trials 0
    trim::search [counting_part 13]
    set ::trials
} -result 6

test tripped-1 {a fall after the step is a trip} -body {
    trim::tripped [wave {0 1e-6 2e-6 3e-6} {1.2 1.2 0.1 0.0}] 1.2 1.5e-6
} -result 1

test tripped-2 {a rise after the step (swapped edge) is no trip} -body {
    trim::tripped [wave {0 1e-6 2e-6 3e-6} {0.0 0.0 1.1 1.2}] 1.2 1.5e-6
} -result 0

test tripped-3 {a glitch that recovers is no trip} -body {
    trim::tripped [wave {0 1e-6 2e-6 3e-6} {1.2 1.2 0.0 1.2}] 1.2 1.5e-6
} -result 0

test tripped-4 {the decision level is half the rail, not the rail or a quarter} -body {
    list \
        [trim::tripped [wave {0 1e-6 2e-6} {1.2 1.2 0.66}] 1.2 1.5e-6] \
        [trim::tripped [wave {0 1e-6 2e-6} {1.2 1.2 0.54}] 1.2 1.5e-6] \
        [trim::tripped [wave {0 1e-6 2e-6} {1.2 1.2 0.36}] 1.2 1.5e-6]
} -result {0 1 1}

test tripped-5 {carrier from the start counts as a trip} -body {
    trim::tripped [wave {0 1e-6 2e-6} {0.0 0.0 0.0}] 1.2 1.5e-6
} -result 1

test tripped-6 {a wave that ends before the step fails} -body {
    trim::tripped [wave {0 1e-6} {1.2 1.2}] 1.2 5e-6
} -returnCodes error -match glob -result {*does not reach both sides*}

test trip-1 {trip point of a known ramp} -body {
    # AMP rises 1 mV per us from 0.9 V; RX_N falls at 7.5 us
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6}
    set amp {}
    set rx {}
    foreach time $times {
        lappend amp [expr {0.9 + $time * 1000.0}]
        lappend rx [expr {$time > 7.5e-6 ? 0.0 : 1.2}]
    }
    format %.3f [trim::trip_point_mv [wave $times $amp] [wave $times $rx] 1.2 0 0]
} -result 8.000

test trip-2 {the first fall is taken, whichever of two falls is larger} -body {
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    set amp {0.900 0.902 0.905 0.904 0.909 0.912}
    set first [trim::trip_point_mv [wave $times $amp] [wave $times {1.2 1.2 0.0 1.2 0.0 0.0}] 1.2 0 0]
    set second [trim::trip_point_mv [wave $times $amp] [wave $times {1.2 1.2 1.2 1.2 0.0 0.0}] 1.2 0 0]
    list [format %.1f $first] [format %.1f $second]
} -result {5.0 9.0}

test trip-3 {a ramp on which RX_N only rises fails} -body {
    trim::trip_point_mv [wave {0 1e-6 2e-6} {0.9 0.91 0.92}] [wave {0 1e-6 2e-6} {1.2 1.2 1.2}] 1.2 0 0
} -returnCodes error -result {trim: RX_N never fell during the ramp}

test trip-4 {the rest is AMP at the ramp's start, not at t = 0} -body {
    # AMP settles from 0.905 to 0.900 V before the ramp starts at 2 us
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6}
    set amp {0.905 0.901 0.900 0.903 0.906 0.909}
    format %.1f [trim::trip_point_mv [wave $times $amp] [wave $times {1.2 1.2 1.2 1.2 0.0 0.0}] 1.2 2e-6 2e-6]
} -result 6.0

test trip-5 {carrier at the ramp's start fails, a fall before it does not count} -body {
    set times {0 1e-6 2e-6 3e-6}
    trim::trip_point_mv [wave $times {0.9 0.9 0.9 0.91}] [wave $times {1.2 0.0 0.0 0.0}] 1.2 1.5e-6 1.5e-6
} -returnCodes error -result {trim: RX_N shows carrier at the start of the ramp}

test trip-6 {a waveform that starts after the ramp's start fails} -body {
    trim::trip_point_mv [wave {2e-6 3e-6} {0.9 0.91}] [wave {2e-6 3e-6} {1.2 0.0}] 1.2 1e-6 1e-6
} -returnCodes error -result {trim: the waveform starts after the rest at 1e-6 s}

test trip-7 {a trip point below rest, from a ramp that starts lower} -body {
    # rest 0.900 V at 1 us; AMP steps 5 mV down, the ramp starts at 3 us
    # with RX_N high again, and RX_N falls at 2 mV below rest
    set times {0 1e-6 2e-6 3e-6 4e-6 5e-6 6e-6}
    set amp {0.901 0.900 0.895 0.895 0.897 0.898 0.899}
    set rx {0.0 0.0 1.2 1.2 1.2 0.0 0.0}
    format %.1f [trim::trip_point_mv [wave $times $amp] [wave $times $rx] 1.2 1e-6 3e-6]
} -result -2.0

test trip-8 {a ramp that starts before the rest fails} -body {
    trim::trip_point_mv [wave {0 1e-6} {0.9 0.91}] [wave {0 1e-6} {1.2 0.0}] 1.2 1e-6 0
} -returnCodes error -result {trim: the ramp starts at 0 s, before the rest at 1e-6 s}

test read-1 {a missing waveform file fails and names it} -body {
    trim::read_wave [file join $cases no_such.data]
} -returnCodes error -match glob -result {trim: no waveform file *no_such.data}

test read-2 {a garbled waveform file fails and names it} -body {
    trim::read_wave [file join $cases garbled.data]
} -returnCodes error -match glob -result {trim: garbled line in *garbled.data: *}

test read-3 {a good file reads as time value pairs} -body {
    trim::read_wave [file join $cases ramp.data]
} -result {0.0 1.2 1e-06 1.2 2e-06 0.0}

test read-4 {a file with one sample fails} -body {
    trim::read_wave [file join $cases short.data]
} -returnCodes error -match glob -result {*fewer than two samples}

test use-1 {a positive shift adds to the trip error, a negative one takes off} -body {
    list [format %.2f [trim::in_use_error_mv 7.5 0.3]] \
        [format %.2f [trim::in_use_error_mv 7.5 -0.3]] \
        [format %.2f [trim::in_use_error_mv 6.2 -0.4]]
} -result {0.80 0.20 -1.20}

cleanupTests
