package require tcltest 2.5
namespace import ::tcltest::*

# the layout scripts and the GDS helpers on input that they must refuse

set here [file dirname [file normalize [info script]]]
set layout [file normalize [file join $here ..]]
set cases [file join $here .. .. tests cases layout]
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# a copy of a layout script with one piece of text replaced, run by Magic
# in a folder of its own
proc run_edited {cell from to} {
    global layout rc
    set folder [makeDirectory edited_$cell]
    file copy -force [file join $layout common.tcl] $folder
    set in [open [file join $layout $cell.tcl]]
    set text [read $in]
    close $in
    set at [string first $from $text]
    if {$at < 0} {
        error "$cell.tcl does not contain $from"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set script [file join $folder $cell.tcl]
    set out [open $script w]
    puts -nonewline $out $text
    close $out
    set start [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script << "" > magic.log 2>@1}]
    cd $start
    set channel [open [file join $folder magic.log]]
    set log [read $channel]
    close $channel
    set message ""
    regexp -line "^$cell.tcl: .*$" $log message
    file delete -force $folder
    return [list $code [file exists [file join $folder $cell.gds]] $message]
}

# a layer that the kit does not have, painted first
proc run_broken {cell} {
    set start "layout::start $cell\n"
    run_edited $cell $start "${start}layout::rect metal9 0 0 1 1\n"
}

foreach {number cell} {1 dw_detector 2 dw_feedback 3 dw_ota} {
    test scripts-$number "$cell.tcl stops on a layer unknown to the kit" -body {
        run_broken $cell
    } -result [list 1 0 "$cell.tcl: layer metal9 is unknown to the kit"]
}

test scripts-7 {dw_ota.tcl stops when the output mirror loses its common centroid} -body {
    run_edited dw_ota {set m7_pattern {D A A A B D A D A D}} {set m7_pattern {D A A B A A D D A D}}
} -result {1 0 {dw_ota.tcl: output mirror XMPB XM7: centroid of B at (63.000, 9.990), of A at (63.000, 11.330)}}

test scripts-8 {dw_detector.tcl stops when the coupling capacitors are not mirrored} -body {
    run_edited dw_detector {set cap_units {A -8.2 17.7 B 8.2 17.7}} {set cap_units {A -8.2 17.7 B 8.4 17.7}}
} -result {1 0 {dw_detector.tcl: coupling capacitors XCS XCR: centroids (-8.200, 17.700) and (8.400, 17.700) are not mirrored about x = 0.000}}

test scripts-4 {rhigh_layers.py names a missing layout} -body {
    exec $python [file join $layout rhigh_layers.py] [file join [temporaryDirectory] no_such.gds] [file join [temporaryDirectory] out.gds] 2>@1
} -returnCodes error -match glob -result {*no_such.gds: no such layout*}

test scripts-5 {rhigh_layers.py names a layout that it cannot read} -body {
    exec $python [file join $layout rhigh_layers.py] [file join $cases lu_b_13um.txt] [file join [temporaryDirectory] out.gds] 2>@1
} -returnCodes error -match glob -result {*lu_b_13um.txt: unreadable layout*}

test scripts-6 {picture.py names a missing layout} -body {
    exec $python [file join $layout picture.py] [file join [temporaryDirectory] no_such.gds] [file join [temporaryDirectory] out.png] 2>@1
} -returnCodes error -match glob -result {*no_such.gds: no such layout*}

cleanupTests
