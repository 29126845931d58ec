# tclsh layout/antenna.tcl LAYOUT.gds CELL FOLDER ?NETLIST?
#
# Runs the kit's KLayout antenna deck on one drawn block, one thread, in
# FOLDER, and prints the count of antenna violations that it reports. Given
# the netlist that signoff simulates, it first checks that the netlist holds
# CELL, so the figure belongs to that cell.

namespace eval antenna {
    variable deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
}

# violations in a KLayout report database, by rule
proc antenna::count {path} {
    if {[catch {open $path} channel]} {
        error "cannot read the report $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp {<report-database>.*<items>(.*)</items>\s*</report-database>} $text -> items]} {
        error "the report $path is not a whole report database"
    }
    set rules [dict create]
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $items] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
            error "an item of $path names no rule"
        }
        dict incr rules $rule
    }
    return $rules
}

proc antenna::check_netlist {path cell} {
    if {[catch {open $path} channel]} {
        error "cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s" $text]} {
        error "the netlist $path has no subcircuit $cell"
    }
}

proc antenna::run {layout cell folder {netlist ""}} {
    variable deck
    if {$netlist ne ""} {
        check_netlist $netlist $cell
    }
    if {![file isfile $layout]} {
        error "no layout $layout"
    }
    if {![file isfile $deck]} {
        error "the kit's deck $deck is missing"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder antenna.log]
    # the deck exits non-zero when it finds violations, so its report decides
    catch {exec $python $deck --path=[file normalize $layout] --topcell=$cell --antenna_only --mp=1 \
        --run_dir=[file normalize $folder] > $log 2>@1}
    set reports [glob -nocomplain -directory $folder *_antenna.lyrdb]
    if {[llength $reports] != 1} {
        error "the deck left no antenna report in $folder (see $log)"
    }
    return [count [lindex $reports 0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {3 4}} {
        puts stderr "usage: tclsh layout/antenna.tcl LAYOUT.gds CELL FOLDER ?NETLIST?"
        exit 2
    }
    if {[catch {antenna::run {*}$argv} rules]} {
        puts stderr "antenna.tcl: $rules"
        exit 1
    }
    set total 0
    dict for {rule count} $rules {
        puts "$rule: $count"
        incr total $count
    }
    puts "antenna_violations = $total"
}
