# tclsh layout/coupling.tcl NETLIST CELL NET OTHER ?OTHER ...?
#
# Prints the wiring capacitance between NET and each OTHER net inside the
# subcircuit CELL of an extracted netlist, in aF, as NET_OTHER_af.

namespace eval coupling {}

proc coupling::value {text} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^([-+0-9.eE]+)([afpnum])$} [string tolower $text] -> number unit]
        && [string is double -strict $number]} {
        return [expr {$number * [dict get $scale $unit]}]
    }
    error "capacitance $text is not a number"
}

# farads between every pair of nets of CELL, keyed by the sorted pair
proc coupling::load {path cell} {
    if {[catch {open $path} channel]} {
        error "cannot read the netlist $path"
    }
    set text [read $channel]
    close $channel
    set inside 0
    set found 0
    set nets {}
    set pairs [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq $cell}]
            if {$inside} {
                set found 1
                lappend nets {*}[lrange $fields 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $first eq ""} continue
        if {[string index $first 0] eq "c"} {
            if {[llength $fields] < 4} {
                error "capacitor line '$line' has no value"
            }
            lassign $fields - a b value
            set farads [value $value]
            set key [lsort [list $a $b]]
            dict set pairs $key [expr {[dict exists $pairs $key] ? [dict get $pairs $key] + $farads : $farads}]
            lappend nets $a $b
        } elseif {[string index $first 0] eq "x"} {
            lappend nets {*}[lrange $fields 1 end]
        }
    }
    if {!$found} {
        error "the netlist $path has no subcircuit $cell"
    }
    return [list $pairs [lsort -unique $nets]]
}

proc coupling::main {path cell net others} {
    lassign [load $path $cell] pairs nets
    foreach name [list $net {*}$others] {
        if {$name ni $nets} {
            error "net $name is not in $cell"
        }
    }
    foreach other $others {
        set key [lsort [list $net $other]]
        set farads [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
        puts [format "%s_%s_af = %.3f" [string tolower $net] [string tolower $other] [expr {$farads * 1e18}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh layout/coupling.tcl NETLIST CELL NET OTHER ?OTHER ...?"
        exit 2
    }
    if {[catch {coupling::main {*}[lrange $argv 0 2] [lrange $argv 3 end]} message]} {
        puts stderr "coupling.tcl: $message"
        exit 1
    }
}
