package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. crossings.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases bench]
set console [crossings::slurp [file join $cases crossings_console.txt]]
lassign [crossings::parse $console {settle loop threshold input burst}] figures rows failures

test parse-1 {figures of a bench, in order} -body {
    dict get $figures settle
} -result {rest -0.00049558 settling_us 1.8133 amp_offset_mv 0.49558}

test parse-2 {a range and an exponent are kept as printed} -body {
    dict get $figures threshold
} -result {vth_end 0.86829..0.91689 step_max_mv 1.578 trip_at_code0_mv 3.1e1}

test parse-3 {an error line fails its bench with the message} -body {
    lsearch -inline -glob $failures "loop: *"
} -match glob -result {loop: ngspice: Error: RHS*run.log}

test parse-4 {a figure that is not a number fails the whole bench} -body {
    list [dict exists $figures input] [lsearch -inline -glob $failures "input: *"]
} -result {0 {input: input_kohm=226.14, gate_ratio=low}}

test parse-5 {a bench with no line fails} -body {
    lsearch -inline -glob $failures "burst: *"
} -result {burst: no figures printed}

test parse-6 {benches not asked for are left out} -body {
    lsort [dict keys $figures]
} -result {settle threshold}

test parse-7 {rows keep signoff's verdict} -body {
    list [lindex [dict get $rows settling] 0] [lindex [dict get $rows threshold_step] 0]
} -result {{met on the schematic} {missed on the schematic}}

test parse-8 {a row not measured is a failure, a missed one is not} -body {
    list [lsearch -glob $failures "row phase_margin *"] [lsearch -glob $failures "row threshold_step *"]
} -match regexp -result {^[0-9]+ -1$}

test command-1 {a crossing's command with its settings} -setup {
    set saved $crossings::benches
    set crossings::benches {settle loop}
} -body {
    crossings::command {low "ff" signoff/x.toml fast_hot {vdd=2.0}} 2
} -cleanup {
    set crossings::benches $saved
} -result {signoff sim signoff/x.toml settle loop --corner fast_hot --at vdd=2.0 --samples 0 -j 2 --out build/crossings/low}

test slurp-1 {a missing file fails with its name} -body {
    crossings::slurp [file join $cases no_such.log]
} -returnCodes error -match glob -result {crossings: cannot read *no_such.log}

cleanupTests
