package require tcltest 2.5
namespace import ::tcltest::*

# bench/settled_op.tcl on decks that it must refuse before any ngspice run

set here [file dirname [file normalize [info script]]]
set script [file join $here .. settled_op.tcl]
set cases [file join $here .. .. tests cases bench]

proc run_script {args} {
    global script cases
    set folder [makeDirectory settled_op_run]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $cases header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    exec [info nameofexecutable] $script {*}$args 2>@1
}

test settled-1 {a deck with no control part fails with its name} -body {
    run_script [file join $cases no_control.sp] 30e-6
} -returnCodes error -match glob -result {*settled_op: *no_control.sp has no .control part*}

test settled-2 {a deck that includes anything but the cells fails} -body {
    run_script [file join $cases foreign_include.sp] 30e-6
} -returnCodes error -match glob -result {*settled_op: *foreign_include.sp includes ../../other/models.lib, which is not one of the cells*}

test settled-3 {a deck that leaves READY free for the settling run fails} -body {
    run_script [file join $cases ready_free.sp] 30e-6
} -returnCodes error -match glob -result {*settled_op: *ready_free.sp does not hold READY at 0*}

test settled-4 {a settling time that is not a number fails} -body {
    run_script [file join $cases no_control.sp] soon
} -returnCodes error -match glob -result {*settled_op: the settling time 'soon' is not a positive number of seconds*}

test settled-5 {a deck that does not exist fails with its name} -body {
    run_script [file join $cases no_such.sp] 30e-6
} -returnCodes error -match glob -result {*bench: cannot read *no_such.sp*}

cleanupTests
