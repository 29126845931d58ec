# tclsh flow/run.tcl, from the project's root, as signoff's flow bench

package require json

source [file join [file dirname [file dirname [file normalize [info script]]]] bench lib.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# one figure of a metrics file that the flow wrote
proc flow::metric {path name} {
    set text [bench::slurp $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "flow: $path is not a metrics file: $metrics"
    }
    if {![dict exists $metrics $name]} {
        error "flow: no $name in $path"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value]} {
        error "flow: $name in $path is not a number: $value"
    }
    # OpenSTA reports a slack of 1e30 when no path was timed
    if {abs($value) >= 1e20} {
        error "flow: $name in $path is $value, so no path was timed"
    }
    return $value
}

# The library's clock gate is on the dont-use list of the platform, so the
# routed netlist is checked for it.
proc flow::require_cell {netlist cell} {
    if {![regexp "(^|\\s)$cell\\s" [bench::slurp $netlist]]} {
        error "flow: no $cell in $netlist"
    }
}

proc flow::main {} {
    variable root
    set flow_home [bench::env FLOW_HOME]
    set work [file join [bench::env SIGNOFF_DIR] orfs]
    file mkdir $work
    cd $work

    set log [file join $work make.log]
    set config [file join $root flow config.mk]
    if {[catch {exec make -f [file join $flow_home Makefile] DESIGN_CONFIG=$config finish >& $log}]} {
        error "flow: the flow stopped, see $log"
    }

    set logs [file join $work logs ihp-sg13g2 dw_correlator base]
    set results [file join $work results ihp-sg13g2 dw_correlator base]
    flow::require_cell [file join $results 6_final.v] sg13g2_lgcp_1

    set final [file join $logs 6_report.json]
    set route [file join $logs 5_2_route.json]
    puts "setup_slack_ns = [flow::metric $final finish__timing__setup__ws]"
    puts "hold_slack_ns = [flow::metric $final finish__timing__hold__ws]"
    puts "route_violations = [flow::metric $route detailedroute__route__drc_errors]"
    puts "cell_count = [flow::metric $final finish__design__instance__count__stdcell]"
    puts "area_um2 = [flow::metric $final finish__design__instance__area__stdcell]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
