package require tcltest 2.5
namespace import ::tcltest::*

# the matching checks of layout/common.tcl

source [file join [file dirname [file normalize [info script]]] .. common.tcl]

test centroid-1 {a row D A B B A D shares one centroid} -body {
    format "%.3f %.3f" {*}[layout::check_centroid row [layout::pattern_units {D A B B A D} -5.5 5.2 2.2 0]]
} -result {0.000 5.200}

test centroid-2 {the output mirror pattern of dw_ota is exact} -body {
    format "%.3f %.3f" {*}[layout::check_centroid rows [layout::pattern_units {D A A A B D A D A D} 63 5.97 0 1.34]]
} -result {63.000 11.330}

test centroid-3 {one group moved by a pitch is refused} -body {
    layout::check_centroid row [layout::pattern_units {D A A B B D} 0 0 1 0]
} -returnCodes error -result {row: centroid of B at (3.500, 0.000), of A at (1.500, 0.000)}

test centroid-4 {the same fault is found with the groups in the other order} -body {
    layout::check_centroid row [layout::pattern_units {D B B A A D} 0 0 1 0]
} -returnCodes error -result {row: centroid of A at (3.500, 0.000), of B at (1.500, 0.000)}

test centroid-5 {a 1:5 mirror with the dummy inside at the wrong place is refused} -body {
    layout::check_centroid rows [layout::pattern_units {D A A B A A A D} 0 0 0 1]
} -returnCodes error -match glob -result {rows: centroid of B at (0.000, 3.000), of A at (0.000, 3.600)}

test centroid-6 {a unit 4 nm off, 2 nm on its centroid, is refused} -body {
    layout::check_centroid pair {A 0 0 B 1 0 B -1 0.004}
} -returnCodes error -match glob -result {pair: centroid of B *}

test centroid-7 {a pattern of one group is refused} -body {
    layout::check_centroid row {A 0 0 A 1 0 D 2 0}
} -returnCodes error -result {row: a common centroid needs two groups}

test centroid-8 {a garbled unit is refused} -body {
    layout::check_centroid row {A 0 0 B 1}
} -returnCodes error -result {units must be given as name, x and y}

test centroid-9 {a unit with a word for a coordinate is refused} -body {
    layout::check_centroid row {A 0 0 B one 0}
} -returnCodes error -result {unit B has no centre (one, 0)}

test centroid-10 {an empty pattern is refused} -body {
    layout::check_centroid row {}
} -returnCodes error -result {units must be given as name, x and y}

test mirror-1 {two capacitors mirrored about x = 0} -body {
    layout::check_mirror caps {A -8.2 17.7 B 8.2 17.7} 0
} -result {}

test mirror-2 {a capacitor moved by 0.1 um is refused} -body {
    layout::check_mirror caps {A -8.2 17.7 B 8.3 17.7} 0
} -returnCodes error -match glob -result {caps: centroids (-8.200, 17.700) and (8.300, 17.700) are not mirrored about x = 0.000}

test mirror-3 {mirrored in x but shifted in y is refused} -body {
    layout::check_mirror caps {A -8.2 17.7 B 8.2 17.5} 0
} -returnCodes error -match glob -result {caps: *not mirrored*}

test mirror-4 {a mirror about another axis} -body {
    layout::check_mirror strips {A 10 0 A 11 0 B 29 0 B 30 0} 20
} -result {}

test mirror-5 {three groups are refused} -body {
    layout::check_mirror strips {A -1 0 B 1 0 C 2 0} 0
} -returnCodes error -result {strips: a mirrored pair needs exactly two groups}

cleanupTests
