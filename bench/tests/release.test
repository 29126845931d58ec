package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. release.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases bench]
set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] release_test_[pid]]
file mkdir $folder

# time amp time vth time rx_n on a 10 ns grid from 0 to 30 us
proc write_run {name amp vth rx} {
    set path [file join $::folder $name]
    set stream [open $path w]
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 10e-9}]
        set line {}
        foreach column [list $amp $vth $rx] {
            lappend line [format %.9e $time] [format %.9e [{*}$column $time]]
        }
        puts $stream [join $line " "]
    }
    close $stream
    return $path
}

# AMP rests at 0.9 V, rises to 1.5 V over 0.5 us from 10 us, falls back
# linearly over 2 us from 20 us, and ends 1 mV above its rest
proc amp_wave {time} {
    if {$time < 10e-6} {
        return 0.9
    } elseif {$time < 10.5e-6} {
        return [expr {0.9 + 0.6 * ($time - 10e-6) / 0.5e-6}]
    } elseif {$time < 20e-6} {
        return 1.5
    } elseif {$time < 22e-6} {
        return [expr {1.5 - 0.6 * ($time - 20e-6) / 2e-6}]
    }
    return 0.901
}

proc flat {level time} {
    return $level
}

# RX_N low (carrier) from fall to rise
proc rx_wave {fall rise time} {
    expr {$time > $fall && $time < $rise ? 0.0 : 1.2}
}

proc near {value expected} {
    expr {abs($value - $expected) <= 0.02e-6}
}

test delays-1 {rise, release and the share of AMP for a known pulse} -body {
    set path [write_run known.data amp_wave {flat 1.2} {rx_wave 10.7e-6 22.4e-6}]
    set figures [release::delays $path 10e-6 20e-6 1.2]
    list [near [dict get $figures rise] 0.7e-6] [near [dict get $figures release] 2.4e-6] \
        [near [dict get $figures amp] 1.0e-6]
} -result {1 1 1}

test delays-2 {rise and release are not swapped when they differ the other way} -body {
    set path [write_run swapped.data amp_wave {flat 1.2} {rx_wave 12.4e-6 20.7e-6}]
    set figures [release::delays $path 10e-6 20e-6 1.2]
    list [near [dict get $figures rise] 2.4e-6] [near [dict get $figures release] 0.7e-6]
} -result {1 1}

test delays-3 {AMP's step and its shift from rest at the end of the file} -body {
    set path [write_run levels.data amp_wave {flat 1.2} {rx_wave 10.7e-6 22.4e-6}]
    set figures [release::delays $path 10e-6 20e-6 1.2]
    list [format %.4f [dict get $figures step]] [format %.5f [dict get $figures baseline]]
} -result {0.6000 0.00100}

test delays-4 {AMP is read against VTH, not a fixed level} -body {
    set path [write_run threshold.data amp_wave {flat 0.96} {rx_wave 10.7e-6 22.4e-6}]
    near [dict get [release::delays $path 10e-6 20e-6 1.2] amp] 1.8e-6
} -result 1

test delays-5 {RX_N that never rises in its window fails} -body {
    set path [write_run stuck.data amp_wave {flat 1.2} {rx_wave 10.7e-6 40e-6}]
    release::delays $path 10e-6 20e-6 1.2
} -returnCodes error -match glob -result {release: RX_N never rises after the step ends*}

test delays-6 {RX_N that shows carrier before the step fails} -body {
    set path [write_run early.data amp_wave {flat 1.2} {rx_wave -1 22.4e-6}]
    release::delays $path 10e-6 20e-6 1.2
} -returnCodes error -match glob -result {release: RX_N shows carrier before the step*}

test delays-7 {RX_N that never falls fails} -body {
    set path [write_run quiet.data amp_wave {flat 1.2} {flat 1.2}]
    release::delays $path 10e-6 20e-6 1.2
} -returnCodes error -match glob -result {release: RX_N never falls*}

test delays-8 {AMP that stays above VTH fails} -body {
    set path [write_run high.data amp_wave {flat 0.5} {rx_wave 10.7e-6 22.4e-6}]
    release::delays $path 10e-6 20e-6 1.2
} -returnCodes error -match glob -result {release: AMP never falls below VTH*}

test delays-9 {a missing file fails} -body {
    release::delays [file join $folder no_such.data] 10e-6 20e-6 1.2
} -returnCodes error -match glob -result {*no waveform file*}

test delays-10 {a garbled file fails} -body {
    release::delays [file join $cases garbled.data] 10e-6 20e-6 1.2
} -returnCodes error -match glob -result {*garbled line*}

file delete -force $folder
cleanupTests
