package require tcltest 2.5
namespace import ::tcltest::*

# layout/antenna.tcl: reports read from tests/cases/layout, and one run of
# the kit's deck

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. .. tests cases layout]
source [file join $here .. antenna.tcl]

test antenna-1 {violations are counted by rule} -body {
    antenna::count [file join $cases antenna_two.lyrdb]
} -result {Ant.b_Metal2 2 Ant.a 1}

test antenna-2 {a report with no items counts none} -body {
    antenna::count [file join $cases antenna_none.lyrdb]
} -result {}

test antenna-3 {a cut-off report fails} -body {
    antenna::count [file join $cases antenna_cut.lyrdb]
} -returnCodes error -match glob -result {the report * is not a whole report database}

test antenna-4 {a missing report fails} -body {
    antenna::count [file join $cases no_such.lyrdb]
} -returnCodes error -match glob -result {cannot read the report *}

test antenna-5 {a missing layout fails before the deck runs} -body {
    antenna::run [file join [temporaryDirectory] no_such.gds] dw_ota [file join [temporaryDirectory] antenna]
} -returnCodes error -match glob -result {no layout *no_such.gds}

test antenna-6 {a cell that the layout does not hold leaves no report and fails} -setup {
    set layout [makeFile {} not_a_layout.gds]
} -body {
    antenna::run $layout dw_ota [file join [temporaryDirectory] antenna]
} -cleanup {
    removeFile not_a_layout.gds
    file delete -force [file join [temporaryDirectory] antenna]
} -returnCodes error -match glob -result {the deck left no antenna report in *}

test antenna-7 {a netlist without the cell fails before the deck runs} -body {
    antenna::run [file join $cases antenna_none.lyrdb] dw_ota [file join [temporaryDirectory] antenna] \
        [file join $cases coupling_ready.txt]
} -returnCodes error -match glob -result {the netlist *coupling_ready.txt has no subcircuit dw_ota}

test antenna-8 {a netlist with the cell passes on to the layout} -body {
    antenna::run [file join [temporaryDirectory] no_such.gds] dw_feedback [file join [temporaryDirectory] antenna] \
        [file join $cases coupling_ready.txt]
} -returnCodes error -match glob -result {no layout *no_such.gds}

cleanupTests
