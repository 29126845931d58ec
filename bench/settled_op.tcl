# tclsh bench/settled_op.tcl DECK SETTLE
#
# A stage deck whose AC or noise analysis linearises around the state that
# the stage reaches by itself once READY is up. Newton, gmin and source
# stepping do not find that state from scratch at every corner (the
# pseudo-resistors pass femtoamperes, and the READY timer has a rest with
# READY low), and ngspice's transient fallback stops with READY still low,
# the hold switches closed. So the deck's circuit first runs a transient of
# SETTLE seconds from READY held at 0 for its operating point (the deck's
# .ic) and released at t = 0, and the voltage of every node at its end
# becomes a .nodeset of the deck's own run. A nodeset is only Newton's first
# guess: what converges is the circuit's own operating point, a fall back to
# a transient one still fails, and so does an operating point with READY
# below half the supply.

source [file join [file dirname [info script]] lib.tcl]

if {[llength $argv] != 2} {
    error "settled_op: usage: tclsh bench/settled_op.tcl DECK SETTLE"
}
lassign $argv source settle
if {![string is double -strict $settle] || $settle <= 0} {
    error "settled_op: the settling time '$settle' is not a positive number of seconds"
}
set source [file normalize $source]
set folder [bench::env SIGNOFF_DIR]
set name [file rootname [file tail $source]]

# the deck's title, circuit and control part; its cells come from the
# netlist that signoff gives, and the corner's header goes last so that its
# vdd and vlogic stand over the deck's own
set lines [split [bench::slurp $source] \n]
set title [lindex $lines 0]
set circuit {}
set control {}
set part circuit
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\s*\.control\s*$} $line]} {
        set part control
    }
    if {$part eq "circuit"} {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            # bench::header carries the benches' gmin
            if {$path eq "gmin.inc"} {
                continue
            }
            if {![regexp {^\.\./cells/(dw_\w+)\.spice$} $path -> cell]} {
                error "settled_op: $source includes $path, which is not one of the cells or their junctions"
            }
            # the cells come from signoff's netlist, the junctions from cells/
            if {$cell eq "dw_junctions"} {
                append circuit ".include [file normalize [file join [file dirname $source] $path]]\n"
            }
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        append circuit $line\n
    } else {
        append control $line\n
    }
}
if {$control eq ""} {
    error "settled_op: $source has no .control part"
}
if {![regexp -nocase -line {^\s*\.ic\s.*\mv\(ready\)\s*=\s*0} $circuit]} {
    error "settled_op: $source does not hold READY at 0 with an .ic for the settling run"
}
set head "$title\n$circuit.include [bench::env SIGNOFF_NETLIST]\n[bench::header]"

# 1. the settling run, every node saved at its end
set raw [file join $folder $name.state.raw]
set deck [file join $folder $name.state.sp]
set start [expr {0.9 * $settle}]
bench::spit $deck "$head.control\nset filetype=ascii\nsave all\ntran 20n $settle $start 20n\nwrite $raw\n.endc\n.end\n"
bench::ngspice $deck

set nodesets "* every node at the end of the settling run ($name.state.sp)\n"
set settled {}
dict for {variable value} [bench::raw_last $raw] {
    if {![regexp {^v\((.+)\)$} $variable -> node]} {
        set node $variable
    }
    # time, branch currents and the devices' internal nodes
    if {$node eq "time" || [regexp {[#()]} $node]} {
        continue
    }
    append nodesets ".nodeset v($node)=$value\n"
    dict set settled $node $value
}
if {![dict exists $settled ready]} {
    error "settled_op: the settling run of $source saved no READY"
}

# 2. the deck itself from that first guess
set deck [file join $folder $name.sp]
bench::spit $deck "$head$nodesets$control"
set log [bench::ngspice $deck]

set vdd [bench::corner_param vdd]
if {[catch {bench::value $log op_ready_v} ready]} {
    error "settled_op: $ready ([file rootname $deck].log)"
}
if {$ready < 0.5 * $vdd} {
    error "settled_op: READY is $ready V at the operating point of $deck, below half of $vdd V"
}
puts "settled_ready_v = [dict get $settled ready]"
set figures {}
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> figure value]} {
        dict set figures $figure $value
    }
}
dict for {figure value} $figures {
    puts "$figure = $value"
}
