package require tcltest 2.5
namespace import ::tcltest::*

# layout/coupling.tcl on small netlists from tests/cases/layout

set here [file dirname [file normalize [info script]]]
set cases [file join $here .. .. tests cases layout]
source [file join $here .. coupling.tcl]

proc run {args} {
    set channel [open |[list [info nameofexecutable] [file join $::here .. coupling.tcl] {*}$args 2>@1]]
    set output [read $channel]
    if {[catch {close $channel}]} {
        return "failed: [string trim $output]"
    }
    return [string trim $output]
}

test coupling-1 {both orders of a pair add up, in the named cell only} -body {
    run [file join $cases coupling_ready.txt] dw_feedback READY INN INP
} -result "ready_inn_af = 0.600\nready_inp_af = 0.300"

test coupling-2 {the larger of two couplings is not taken for the other} -body {
    run [file join $cases coupling_ready.txt] dw_feedback READY INP INN
} -result "ready_inp_af = 0.300\nready_inn_af = 0.600"

test coupling-3 {femtofarads in the netlist read as 1000 aF each} -body {
    run [file join $cases coupling_ready.txt] dw_feedback VREF READY
} -result "vref_ready_af = 1500.000"

test coupling-4 {a net with no capacitor to READY reads zero} -body {
    run [file join $cases coupling_ready.txt] dw_feedback AMP READY
} -result "amp_ready_af = 0.000"

test coupling-5 {a net that the cell does not have fails} -body {
    run [file join $cases coupling_ready.txt] dw_feedback READY INM
} -result "failed: coupling.tcl: net INM is not in dw_feedback"

test coupling-6 {a cell that the netlist does not have fails} -body {
    run [file join $cases coupling_ready.txt] dw_ota READY INN
} -match glob -result "failed: coupling.tcl: the netlist * has no subcircuit dw_ota"

test coupling-7 {a garbled capacitance fails} -body {
    run [file join $cases coupling_garbled.txt] dw_feedback READY INN
} -result "failed: coupling.tcl: capacitance lots is not a number"

test coupling-8 {a missing netlist fails} -body {
    run [file join $cases no_such.txt] dw_feedback READY INN
} -match glob -result "failed: coupling.tcl: cannot read the netlist *no_such.txt"

test coupling-9 {too few arguments fail} -body {
    run [file join $cases coupling_ready.txt] dw_feedback READY
} -match glob -result "failed: usage: *"

cleanupTests
