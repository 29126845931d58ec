package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. model.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases model]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_test_[pid]]
file mkdir $folder

# a wrdata file of several columns sampled at the same times; each column is
# a command prefix that takes the time
proc write_columns {name times args} {
    set path [file join $::folder $name]
    set stream [open $path w]
    foreach time $times {
        set fields {}
        foreach column $args {
            lappend fields [format %.12e $time] [format %.12e [{*}$column $time]]
        }
        puts $stream [join $fields " "]
    }
    close $stream
    return $path
}

proc grid {from to step} {
    set times {}
    for {set index 0} {$from + $index * $step <= $to + 1e-6 * $step} {incr index} {
        lappend times [expr {$from + $index * $step}]
    }
    return $times
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# first-order step from low to high at at, time constant tau
proc exponential {at low high tau time} {
    if {$time <= $at} {
        return $low
    }
    expr {$high + ($low - $high) * exp(-($time - $at) / $tau)}
}

# comparator output: low from fall to rise, half rail 0.6 V
proc pulse_low {fall rise time} {
    expr {$time > $fall && $time < $rise ? 0.0 : 1.2}
}

test source-1 {a 50 ohm source that delivers -45 dBm has 3.557 mV open-circuit peak} -body {
    format %.4f [expr {[model::source_peak -45] * 1e3}]
} -result 3.5566

test source-2 {10 dB more is sqrt(10) times the peak} -body {
    format %.4f [expr {[model::source_peak -35] / [model::source_peak -45]}]
} -result 3.1623

test means-1 {means over whole periods of a sampled ramp} -body {
    model::period_means {0 0 0.3 0.3 1.7 1.7 4 4} 0 4 1
} -result {1 0.49999999999999994 2 1.5 3 2.5 4 3.5}

test means-2 {a wave shorter than one period has no mean} -body {
    model::period_means {0 0 0.5 1} 0 4 1
} -returnCodes error -match glob -result {*no whole period*}

test latches-1 {without the stage only READY is held and no stage node is named} -body {
    set text [model::latches 0]
    list [regexp -all {\.ic } $text] [string match "*xcmp*" $text] [string match "*inn*" $text] [string match "*xth*" $text]
} -result {1 0 0 0}

test latches-2 {with the stage the comparator is held and the threshold is not named} -body {
    set text [model::latches 1]
    list [string match "*xcmp.nh*" $text] [string match "*v(inn)*" $text] [string match "*xth*" $text]
} -result {1 1 0}

test waves-1 {two columns are split into their own waves} -body {
    set path [write_columns two.data {0 1e-6 2e-6} {apply {t {expr {$t * 1e6}}}} {apply {t {expr {5 - $t * 1e6}}}}]
    model::read_waves $path 2
} -result {{0.000000000000e+00 0.000000000000e+00 1.000000000000e-06 1.000000000000e+00 2.000000000000e-06 2.000000000000e+00} {0.000000000000e+00 5.000000000000e+00 1.000000000000e-06 4.000000000000e+00 2.000000000000e-06 3.000000000000e+00}}

test waves-2 {a missing file fails and is named} -body {
    model::read_waves [file join $cases nothing.data] 2
} -returnCodes error -match glob -result {*no waveform file*nothing.data}

test waves-3 {a garbled line fails and names the file} -body {
    model::read_waves [file join $cases garbled.data] 2
} -returnCodes error -match glob -result {*garbled line in *garbled.data*}

test waves-4 {a file cut short to one sample fails} -body {
    model::read_waves [file join $cases short.data] 2
} -returnCodes error -match glob -result {*short.data holds fewer than two samples}

test waves-5 {a file of the wrong width fails} -body {
    set path [write_columns one.data {0 1e-6 2e-6} {apply {t {expr {1.0}}}}]
    model::read_waves $path 2
} -returnCodes error -match glob -result {*garbled line in *one.data*}

test resample-1 {values between samples are interpolated} -body {
    model::resample {0 0 1 1 2 4} 0 2 0.5
} -result {0 0.5 1 2.5 4}

test resample-2 {a wave that ends early fails} -body {
    model::resample {0 0 1 1} 0 2 0.5
} -returnCodes error -match glob -result {*does not reach*}

test crossing-1 {rising and falling crossings are told apart} -body {
    set wave {0 0 1 1 2 0 3 1}
    list [model::crossing $wave 0.5 0 rise] [model::crossing $wave 0.5 0 fall] [model::crossing $wave 0.5 1.2 rise]
} -result {0.5 1.5 2.5}

test crossing-2 {no crossing fails} -body {
    model::crossing {0 0 1 0.2 2 0.1} 0.5 0 rise
} -returnCodes error -match glob -result {*no rise through 0.5*}

test worst-1 {the larger of two, in both orders} -body {
    list [model::worst {0.57e-6 0.60e-6} larger] [model::worst {0.60e-6 0.57e-6} larger]
} -result {0.60e-6 0.60e-6}

test worst-2 {the smaller of two, in both orders} -body {
    list [model::worst {1.9e6 0.7e6} smaller] [model::worst {0.7e6 1.9e6} smaller]
} -result {0.7e6 0.7e6}

test check-1 {a gain of zero or below is outside its range and names its source} -body {
    model::check stage_gain -10.0 0 1000 steps.data
} -returnCodes error -result {model: stage_gain = -10.0 from steps.data is outside its physical range (0 to 1000)}

test check-2 {a figure that is no number fails} -body {
    model::check trip_mv nan 0 100 ramp.data
} -returnCodes error -match glob -result {*trip_mv = nan from ramp.data*}

test fit-1 {gain and knee of the law are found again} -body {
    set amplitudes {0.012 0.025 0.05 0.1 0.2}
    set outputs [lmap a $amplitudes {model::detector_law 4.6 0.09 $a}]
    lassign [model::fit_detector $amplitudes $outputs] gain knee
    list [near $gain 4.6 1e-6] [near $knee 0.09 1e-6]
} -result {1 1}

test fit-2 {a pure square law shows no compression and fails} -body {
    set amplitudes {0.012 0.025 0.05}
    model::fit_detector $amplitudes [lmap a $amplitudes {expr {4.6 * $a * $a}}]
} -returnCodes error -match glob -result {*no square law with compression*}

test fit-3 {a negative detector output fails} -body {
    model::fit_detector {0.01 0.02 0.04} {1e-4 -2e-4 1e-3}
} -returnCodes error -match glob -result {*is not positive}

test fit-4 {the fit error of the law itself is zero} -body {
    set amplitudes {0.012 0.025 0.05}
    set outputs [lmap a $amplitudes {model::detector_law 4.6 0.09 $a}]
    expr {[model::fit_error_db 4.6 0.09 $amplitudes $outputs] < 1e-9}
} -result 1

# detector sweep: 403 MHz at RFIN stepping from 10 to 20 mV peak at 2 us and
# 2.8 us, DETP - DETN rising with a 40 ns pole to 0.5 then 2 mV
proc sweep_rfin {time} {
    set peak [expr {$time < 2e-6 ? 0.0 : ($time < 2.8e-6 ? 0.010 : 0.020)}]
    expr {$peak * sin(2 * acos(-1) * 403e6 * $time)}
}
proc sweep_det {time} {
    set ripple [expr {1e-4 * cos(2 * acos(-1) * 806e6 * $time)}]
    if {$time < 2e-6} {
        return 0.1
    }
    if {$time < 2.8e-6} {
        return [expr {0.1 + 0.5e-3 * (1 - exp(-($time - 2e-6) / 40e-9)) + $ripple}]
    }
    expr {0.1 + 0.5e-3 + 1.5e-3 * (1 - exp(-($time - 2.8e-6) / 40e-9)) + $ripple}
}

test detector-1 {peaks, outputs above rest and the pole of a known sweep} -body {
    set path [write_columns sweep.data [grid 0 3.6e-6 0.1e-9] sweep_rfin sweep_det]
    lassign [model::detector_figures $path 2e-6 2 0.8e-6 0.3e-6 [expr {1 / 403e6}]] peaks outputs tau
    list [near [lindex $peaks 0] 0.010 2e-3] [near [lindex $peaks 1] 0.020 2e-3] \
        [near [lindex $outputs 0] 0.5e-3 1e-2] [near [lindex $outputs 1] 2e-3 1e-2] [near $tau 40e-9 0.1]
} -result {1 1 1 1 1}

test detector-2 {a sweep cut before its last level fails and names the file} -body {
    set path [write_columns cut.data [grid 0 2.5e-6 0.1e-9] sweep_rfin sweep_det]
    model::detector_figures $path 2e-6 2 0.8e-6 0.3e-6 [expr {1 / 403e6}]
} -returnCodes error -match glob -result {*cut.data}

test tau-1 {the time constant of a first-order step is found} -body {
    set wave {}
    foreach time [grid 0 20e-6 20e-9] {
        lappend wave $time [exponential 5e-6 0.9 0.925 0.6e-6 $time]
    }
    near [model::tail_tau $wave 5e-6 18e-6 20e-6] 0.6e-6 0.01
} -result 1

test tau-2 {a falling step gives the same time constant} -body {
    set wave {}
    foreach time [grid 0 20e-6 20e-9] {
        lappend wave $time [exponential 5e-6 0.925 0.9 1.2e-6 $time]
    }
    near [model::tail_tau $wave 5e-6 18e-6 20e-6] 1.2e-6 0.01
} -result 1

test slope-1 {a slewing edge and its fall} -body {
    set wave {}
    foreach time [grid 0 4e-6 10e-9] {
        set up [expr {min(max(($time - 1e-6) * 1.5e6, 0.0), 0.6)}]
        set down [expr {min(max(($time - 2.5e-6) * 0.5e6, 0.0), 0.6)}]
        lappend wave $time [expr {0.9 + $up - $down}]
    }
    list [near [model::steepest $wave 0 2.5e-6 50e-9 rise] 1.5e6 1e-6] \
        [near [model::steepest $wave 2.5e-6 4e-6 50e-9 fall] 0.5e6 1e-6] \
        [model::steepest $wave 0 2.5e-6 50e-9 fall]
} -result {1 1 0.0}

# AMP rests at 0.9 V to 10 us, rises 0.1 mV/us to 110 us and falls again;
# RX_N is low from where AMP passes 7 mV up to where it falls below 3.5 mV
proc ramp_amp {time} {
    set time_us [expr {$time * 1e6}]
    if {$time_us < 10} {
        return 0.9
    }
    if {$time_us < 110} {
        return [expr {0.9 + 1e-4 * ($time_us - 10)}]
    }
    expr {0.91 - 1e-4 * ($time_us - 110)}
}
proc ramp_rx {time} {
    pulse_low 80e-6 175e-6 $time
}

test trip-1 {rising and falling trip points of a ramp} -body {
    set path [write_columns ramp.data [grid 0 210e-6 0.1e-6] ramp_amp ramp_rx]
    lassign [model::trip_figures $path 10e-6 110e-6 1.2] rise fall
    list [near $rise 7.0 2e-3] [near $fall 3.5 4e-3]
} -result {1 1}

test trip-2 {an output that rises on the rising ramp (swapped edge) fails} -body {
    set path [write_columns ramp_swapped.data [grid 0 210e-6 0.1e-6] ramp_amp {apply {t {expr {1.2 - [ramp_rx $t]}}}}]
    model::trip_figures $path 10e-6 110e-6 1.2
} -returnCodes error -match glob -result {*carrier at rest in *ramp_swapped.data}

# stage: rest 0.9 V, 2.5 mV steps at 10 and 30 us for gain 10 and 0.6 us,
# 60 mV at 50 and 70 us slewing at 1.8 and 0.7 V/us to a swing of 0.6 V;
# the comparator trips 0.4 us after AMP passes 7 mV and releases 1 us after
# it falls below 3 mV
proc stage_amp {time} {
    set small [expr {[exponential 10e-6 0 0.025 0.6e-6 $time] - [exponential 30e-6 0 0.025 0.6e-6 $time]}]
    set up [expr {min(max(($time - 50e-6) * 1.8e6, 0.0), 0.6)}]
    set down [expr {min(max(($time - 70e-6) * 0.7e6, 0.0), 0.6)}]
    expr {0.9 + $small + $up - $down}
}
proc stage_trip {level direction after} {
    set time $after
    while {$direction eq "rise" ? [stage_amp $time] - 0.9 < $level : [stage_amp $time] - 0.9 > $level} {
        set time [expr {$time + 1e-10}]
    }
    return $time
}
proc stage_rx {time} {
    set fall [expr {[stage_trip 0.007 rise 10e-6] + 0.4e-6}]
    set rise [expr {[stage_trip 0.003 fall 30e-6] + 1.0e-6}]
    pulse_low $fall $rise $time
}

test stage-1 {gain, time constants, delays and slopes of known steps} -body {
    set ::stage_fall [expr {[stage_trip 0.007 rise 10e-6] + 0.4e-6}]
    set ::stage_rise [expr {[stage_trip 0.003 fall 30e-6] + 1.0e-6}]
    set path [write_columns stage.data [grid 0 90e-6 10e-9] stage_amp {apply {t {pulse_low $::stage_fall $::stage_rise $t}}}]
    set figures [model::stage_figures $path 2.5e-3 60e-3 10e-6 50e-6 20e-6 1.2 0.007 0.004 50e-9]
    lmap {name expected} {gain 10 tau_up 0.6e-6 tau_down 0.6e-6 delay_rise 0.4e-6 delay_fall 1.0e-6 slew_up 1.8e6 slew_down 0.7e6 swing 0.6} {
        near [dict get $figures $name] $expected 0.02
    }
} -result {1 1 1 1 1 1 1 1}

test stage-2 {a comparator that never trips fails and names the file} -body {
    set path [write_columns stage_quiet.data [grid 0 90e-6 10e-9] stage_amp {apply {t {expr {1.2}}}}]
    model::stage_figures $path 2.5e-3 60e-3 10e-6 50e-6 20e-6 1.2 0.007 0.004 50e-9
} -returnCodes error -match glob -result {*no fall through 0.6*stage_quiet.data}

test corner-1 {a step that droops gives its corner} -body {
    set rest [write_columns rest.data [grid 0 2e-3 10e-6] {apply {t {expr {0.9 + 2.0 * $t}}}}]
    set hold [write_columns hold.data [grid 0 2e-3 10e-6] {apply {t {expr {0.9 + 2.0 * $t + ($t < 10e-6 ? 0 : 0.025 * exp(-$t / 0.05))}}}}]
    lassign [model::corner_figure $rest $hold 40e-6 2e-3 1e-3] corner bound
    list [near $corner [expr {1 / (2 * acos(-1) * 0.05)}] 1e-3] $bound
} -result {1 0}

test corner-2 {a step that holds leaves only the bound of the resolution} -body {
    set rest [write_columns rest_flat.data [grid 0 2e-3 10e-6] {apply {t {expr {0.9}}}}]
    set hold [write_columns hold_flat.data [grid 0 2e-3 10e-6] {apply {t {expr {$t < 10e-6 ? 0.9 : 0.925}}}}]
    lassign [model::corner_figure $rest $hold 40e-6 2e-3 1e-3] corner bound
    list [near $corner [expr {-log(1 - 1e-3) / (2 * acos(-1) * (2e-3 - 40e-6))}] 1e-6] $bound
} -result {1 1}

test corner-3 {a held step below the rest fails} -body {
    set rest [write_columns rest_low.data [grid 0 2e-3 10e-6] {apply {t {expr {0.9}}}}]
    set hold [write_columns hold_low.data [grid 0 2e-3 10e-6] {apply {t {expr {0.875}}}}]
    model::corner_figure $rest $hold 40e-6 2e-3 1e-3
} -returnCodes error -match glob -result {*not above the rest*}

test psr-1 {10 mV on the supply and 0.1 mV at the comparator is 40 dB} -body {
    set path [write_columns psr.data [grid 0 70e-6 20e-9] \
        {apply {t {expr {2.8 + 0.01 * sin(2 * acos(-1) * 1e5 * $t)}}}} \
        {apply {t {expr {-0.005 + 1e-4 * cos(2 * acos(-1) * 1e5 * $t)}}}}]
    format %.2f [model::psr_figure $path 40e-6 70e-6]
} -result 40.00

test psr-2 {no ripple at the comparator fails} -body {
    set path [write_columns psr_flat.data [grid 0 70e-6 20e-9] \
        {apply {t {expr {2.8 + 0.01 * sin(2 * acos(-1) * 1e5 * $t)}}}} {apply {t {expr {-0.005}}}}]
    model::psr_figure $path 40e-6 70e-6
} -returnCodes error -match glob -result {*no ripple in *psr_flat.data}

test burst-1 {peak of AMP above its rest} -body {
    set path [write_columns burst.data [grid 0 25e-6 20e-9] {apply {t {exponential 12e-6 0.8995 0.9278 0.6e-6 [expr {min($t, 22e-6)}]}}}]
    lassign [model::burst_amplitude $path 12e-6 23e-6] amplitude rest
    list [near $amplitude 0.0283 1e-3] [near $rest 0.8995 1e-9]
} -result {1 1}

test error-1 {the amplitude error is the same in both orders} -body {
    list [format %.3f [model::amplitude_error_db 0.0283 0.0252]] [format %.3f [model::amplitude_error_db 0.0252 0.0283]]
} -result {1.008 1.008}

test error-2 {a zero amplitude cannot be compared} -body {
    model::amplitude_error_db 0.0 0.0283
} -returnCodes error -match glob -result {*cannot be compared*}

test results-1 {result lines are read in order} -body {
    model::read_results "x\nresult 0 -45.0 b5 0 1 1 b5\nresult 1 -45.0 b4 417 2 0 b4\ntrials 2\n" 2 tb
} -result {{-45.0 181 0 1 1} {-45.0 180 417 2 0}}

test results-2 {a garbled result line fails} -body {
    model::read_results "result 0 -45.0 b5 0 1 x b5\n" 1 tb
} -returnCodes error -match glob -result {*garbled result*}

test results-3 {a missing result fails} -body {
    model::read_results "result 0 -45.0 b5 0 1 1 b5\n" 2 tb
} -returnCodes error -result {model: tb gave 1 results, not 2}

test errors-1 {the right code not woken and a flipped code woken are errors} -body {
    model::code_errors {{-45 0xb5 0 1 1} {-45 0xb5 0 2 0} {-45 0xb4 0 1 0} {-45 0x35 0 1 1}} 0xb5
} -result 2

test rate-1 {the share of trials that woke, level by level} -body {
    model::wake_rate {{-41 0xb5 0 1 1} {-42 0xb5 0 1 0} {-42 0xb5 0 2 1} {-41 0xb5 0 2 1}}
} -result {-42 0.5 -41 1.0}

test sensitivity-1 {the lowest level of the run of full wakes up to the top} -body {
    model::sensitivity {-52 0.0 -51 1.0 -50 0.5 -49 1.0 -48 1.0}
} -result -49

test sensitivity-2 {a top level that misses leaves no sensitivity} -body {
    model::sensitivity {-42 1.0 -41 1.0 -40 0.75}
} -result {}

file delete -force $folder
cleanupTests
