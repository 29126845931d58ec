# Production trim of the dogwatch trip point.
#
# The part is held at 27 C and 2.8 V. Each trial applies, at the amplifier
# input through the detector's output resistance, the baseband step that a
# threshold-level burst makes there, and reports whether the comparator
# trips. A higher code lowers the trip point, so the search looks for the
# lowest code that trips. The step carries half an LSB on top of the target,
# which centres the one-sided search.

namespace eval trim {
    variable bits 5
    variable gain 10.0
    variable target_mv 7.0
    variable step_mv 1.6
    variable nominal_code 14
}

# input step at DETP for one trial, in mV
proc trim::step_mv {} {
    variable gain
    variable target_mv
    variable step_mv
    expr {($target_mv + $step_mv / 2.0) / $gain}
}

# successive approximation over the code; trial is a command prefix that
# takes a code and returns 1 when the comparator trips
proc trim::search {trial} {
    variable bits
    set quiet 0
    set top [expr {(1 << $bits) - 1}]

    # largest code that stays quiet, bit by bit from the MSB
    if {[{*}$trial 0]} {
        return 0
    }
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set code [expr {$quiet | (1 << $bit)}]
        if {![{*}$trial $code]} {
            set quiet $code
        }
    }
    if {$quiet == $top} {
        error "trim: the comparator does not trip even at code $top"
    }
    return [expr {$quiet + 1}]
}

# samples of ngspice wrdata as one flat list, count columns a line (time
# value pairs, one pair for each vector written)
proc trim::read_wave {path {count 2}} {
    if {![file readable $path]} {
        error "trim: no waveform file $path"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set stream [open $path r]
    set values {}
    while {[gets $stream line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        set good [expr {[llength $fields] == $count}]
        foreach field $fields {
            if {![regexp $number $field]} {
                set good 0
            }
        }
        if {!$good} {
            close $stream
            error "trim: garbled line in $path: [string trim $line]"
        }
        lappend values {*}$fields
    }
    close $stream
    if {[llength $values] < 2 * $count} {
        error "trim: $path holds fewer than two samples"
    }
    return $values
}

# 1 when RX_N is below half the logic rail at the end of the window after
# the step; a glitch that recovers is not a trip, and a code whose trip
# point lies below rest shows carrier from the start and counts as a trip
proc trim::tripped {wave vlogic t_step} {
    set half [expr {$vlogic / 2.0}]
    set before {}
    set after {}
    foreach {time value} $wave {
        if {$time < $t_step} {
            lappend before $value
        } else {
            lappend after $value
        }
    }
    if {![llength $before] || ![llength $after]} {
        error "trim: the waveform does not reach both sides of the step at $t_step s"
    }
    return [expr {[lindex $after end] < $half}]
}

# rising trip point in mV above rest, from AMP and RX_N sampled together.
# The rest is AMP at t_rest, not at t = 0: the run starts as READY is
# released, and AMP settles by about a millivolt in the microseconds after
# that. AMP ramps up slowly from t_start on, with RX_N high there.
proc trim::trip_point_mv {amp_wave rx_wave vlogic t_rest t_start} {
    if {[llength $amp_wave] != [llength $rx_wave]} {
        error "trim: AMP and RX_N have different sample counts"
    }
    if {$t_start < $t_rest} {
        error "trim: the ramp starts at $t_start s, before the rest at $t_rest s"
    }
    set half [expr {$vlogic / 2.0}]
    set rest {}
    set previous {}
    foreach {time amp} $amp_wave {- rx} $rx_wave {
        if {$time > $t_start} {
            break
        }
        if {$time <= $t_rest} {
            set rest $amp
        }
        set previous $rx
    }
    if {$rest eq ""} {
        error "trim: the waveform starts after the rest at $t_rest s"
    }
    if {$previous < $half} {
        error "trim: RX_N shows carrier at the start of the ramp"
    }
    foreach {time amp} $amp_wave {- rx} $rx_wave {
        if {$time <= $t_start} {
            continue
        }
        if {$previous >= $half && $rx < $half} {
            return [expr {($amp - $rest) * 1000.0}]
        }
        set previous $rx
    }
    error "trim: RX_N never fell during the ramp"
}

# trip point error seen in use, in mV. A positive shift raises the rest
# that the trim saw, and once it has decayed the trip point above rest is
# higher by the same amount.
proc trim::in_use_error_mv {trip_mv shift_mv} {
    variable target_mv
    expr {$trip_mv - $target_mv + $shift_mv}
}
