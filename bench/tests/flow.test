package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. flow run.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases flow]

test metric-1 {setup and hold are read from their own keys} -body {
    set report [file join $cases report.json]
    list [flow::metric $report finish__timing__setup__ws] [flow::metric $report finish__timing__hold__ws]
} -result {998.75 0.116927}

test metric-2 {a negative slack keeps its sign} -body {
    set report [file join $cases report_negative.json]
    list [flow::metric $report finish__timing__setup__ws] [flow::metric $report finish__timing__hold__ws]
} -result {-0.125 -3.5e-2}

test metric-3 {the final count of route violations, not an iteration's} -body {
    flow::metric [file join $cases route.json] detailedroute__route__drc_errors
} -result 3

test metric-4 {a missing report fails and names it} -body {
    flow::metric [file join [temporaryDirectory] absent.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {bench: cannot read *absent.json}

test metric-5 {a report without the figure fails} -body {
    flow::metric [file join $cases report_no_hold.json] finish__timing__hold__ws
} -returnCodes error -match glob -result {flow: no finish__timing__hold__ws in *report_no_hold.json}

test metric-6 {a garbled number fails} -body {
    flow::metric [file join $cases report_garbled.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {flow: finish__timing__setup__ws in *report_garbled.json is not a number: 998.7x}

test metric-7 {a truncated report fails} -body {
    flow::metric [file join $cases report_truncated.json] finish__timing__hold__ws
} -returnCodes error -match glob -result {flow: *report_truncated.json is not a metrics file*}

test metric-8 {a slack with no timed path fails} -body {
    flow::metric [file join $cases report_untimed.json] finish__timing__setup__ws
} -returnCodes error -match glob -result {*no path was timed}

test cell-1 {the clock gate in the routed netlist} -body {
    flow::require_cell [file join $cases final_with_gate.v] sg13g2_lgcp_1
} -result {}

test cell-2 {a longer cell or instance name is not the clock gate} -body {
    flow::require_cell [file join $cases final_without_gate.v] sg13g2_lgcp_1
} -returnCodes error -match glob -result {flow: no sg13g2_lgcp_1 in *final_without_gate.v}

test cell-3 {a missing netlist fails and names it} -body {
    flow::require_cell [file join [temporaryDirectory] absent.v] sg13g2_lgcp_1
} -returnCodes error -match glob -result {bench: cannot read *absent.v}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
