package require tcltest 2.5
namespace import ::tcltest::*

# layout/rules.tcl on small layouts written from the cases in tests/cases/layout

set here [file dirname [file normalize [info script]]]
set script [file join $here .. rules.tcl]
set cases [file join $here .. .. tests cases layout]
source $script

# GDS writer for the cases: rectangles in um on named layers, and references

proc record {type datatype {body ""}} {
    return [binary format Scc [expr {[string length $body] + 4}] $type $datatype]$body
}

proc real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide($value * 2 ** 56)}]
    binary format W [expr {($exponent << 56) | $mantissa}]
}

proc padded {text} {
    if {[string length $text] % 2} {
        append text \0
    }
    return $text
}

proc write_case {name} {
    global cases
    set in [open [file join $cases $name.txt]]
    set lines [split [read $in] \n]
    close $in
    set stream [record 0x00 2 [binary format S 600]]
    append stream [record 0x01 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append stream [record 0x02 6 [padded $name]]
    append stream [record 0x03 5 [real8 0.001][real8 1e-9]]
    set open 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            cell {
                if {$open} {
                    append stream [record 0x07 0]
                }
                append stream [record 0x05 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
                append stream [record 0x06 6 [padded [lindex $fields 1]]]
                set open 1
            }
            rect {
                lassign $fields - layer x0 y0 x1 y1
                lassign [split [rules::layer $layer] /] number datatype
                set points [lmap value [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {expr {round($value * 1000)}}]
                append stream [record 0x08 0]
                append stream [record 0x0d 2 [binary format S $number]]
                append stream [record 0x0e 2 [binary format S $datatype]]
                append stream [record 0x10 3 [binary format I* $points]]
                append stream [record 0x11 0]
            }
            ref {
                lassign $fields - cell x y angle
                append stream [record 0x0a 0]
                append stream [record 0x12 6 [padded $cell]]
                append stream [record 0x1a 1 [binary format S 0]]
                append stream [record 0x1c 5 [real8 $angle]]
                append stream [record 0x10 3 [binary format I* [list [expr {round($x * 1000)}] [expr {round($y * 1000)}]]]]
                append stream [record 0x11 0]
            }
        }
    }
    append stream [record 0x07 0]
    append stream [record 0x04 0]
    set path [makeFile {} $name.gds]
    set out [open $path wb]
    puts -nonewline $out $stream
    close $out
    return $path
}

proc measure {name} {
    global script
    exec [info nameofexecutable] $script [write_case $name] 2>@1
}

# LU.b
test rules-1 {a known distance to a substrate tie} -body {
    measure lu_b_13um
} -match glob -result {lu_b_max_um = 13.00*}

test rules-2 {the farther of two N+ areas sets the figure} -body {
    measure lu_b_two_areas
} -match glob -result {lu_b_max_um = 16.00*}

test rules-3 {the order of the areas does not change it} -body {
    measure lu_b_two_areas_swapped
} -match glob -result {lu_b_max_um = 16.00*}

test rules-4 {a tie in a turned subcell is found where it is placed} -body {
    measure lu_b_placed_tie
} -match glob -result {lu_b_max_um = 20.00*}

test rules-5 {diffusion only inside an n-well leaves nothing to measure} -body {
    measure lu_b_in_well
} -result "lu_b_max_um = 0.00\nwide_space_faults = 0"

test rules-6 {an N+ area with no tie anywhere is far beyond the limit} -body {
    measure lu_b_no_tie
} -match glob -result {an N+ area has no substrate tie*lu_b_max_um = 1000000.00*}

# wide-metal spacing, either side of each limit
foreach {number name faults} {
    7 metal1_space_0.215 1
    8 metal1_space_0.225 0
    9 metal1_narrow_0.2 0
    10 metal1_run_0.95 0
    11 metal2_space_0.235 1
    12 metal2_space_0.245 0
    13 metal4_space_0.595 1
    14 metal4_space_0.605 0
    15 topmetal2_space_4.95 1
    16 topmetal2_space_5.05 0
    17 spacing_two_pairs 1
    18 spacing_two_pairs_swapped 1
    19 spacing_pieces 1
} {
    test rules-$number "$name gives $faults" -body {
        measure $name
    } -match glob -result "*wide_space_faults = $faults"
}

test rules-20 {a layer that the layout does not use has no faults} -body {
    measure lu_b_13um
} -match glob -result {*wide_space_faults = 0}

# bad input
test rules-21 {a missing layout fails with its name} -body {
    exec [info nameofexecutable] $script [file join [temporaryDirectory] no_such.gds] 2>@1
} -returnCodes error -match glob -result {rules.tcl: *no_such.gds: no such layout*}

test rules-22 {a file that is not GDS fails with its name} -body {
    exec [info nameofexecutable] $script [file join $cases lu_b_13um.txt] 2>@1
} -returnCodes error -match glob -result {rules.tcl: *lu_b_13um.txt: garbled record at byte 0*}

test rules-23 {a stream cut short fails with its name} -body {
    set path [write_case lu_b_13um]
    set in [open $path rb]
    set data [read $in]
    close $in
    set cut [makeFile {} cut.gds]
    set out [open $cut wb]
    puts -nonewline $out [string range $data 0 end-40]
    close $out
    exec [info nameofexecutable] $script $cut 2>@1
} -returnCodes error -match glob -result {rules.tcl: *cut.gds: *}

test rules-24 {a layer name unknown to the kit fails} -body {
    write_case bad_layer
} -returnCodes error -result {rules.tcl: layer Metal9 is unknown to the kit}

cleanupTests
