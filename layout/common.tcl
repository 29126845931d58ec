# procedures shared by the layout scripts; coordinates are in um

namespace eval layout {
    variable script ""
    variable layers {}
}

proc layout::fail {message} {
    variable script
    puts stderr "$script: $message"
    exit 1
}

proc layout::start {cell} {
    variable script
    variable layers
    set script [file tail [info script]]
    set layers [tech layers *]
    random seed 12345
    cellname create $cell
    load $cell
    select clear
}

proc layout::check_layer {layer} {
    variable layers
    if {[lsearch -exact $layers $layer] < 0} {
        fail "layer $layer is unknown to the kit"
    }
}

# a kit device with its centre at x y, flipped left to right if mirrored
proc layout::device {name type x y parameters {mirrored 0}} {
    set parameters [dict merge [sg13g2::${type}_defaults] $parameters]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$parameters
    set cell [instance list celldef $name]
    if {$cell eq ""} {
        fail "the generator drew no $type for $name"
    }
    # gencell puts the FIXED_BBOX corner at the box; the generators give that
    # property only to devices with a guard ring and centre the others on
    # their bounding box
    select cell $name
    if {$mirrored} {
        sideways
    }
    lassign [box values] box_left box_bottom box_right box_top
    set fixed [cellname list property $cell FIXED_BBOX]
    if {$fixed ne "" && !$mirrored} {
        lassign $fixed left bottom
        set left [expr {$box_left + $left}]
        set bottom [expr {$box_bottom + $bottom}]
    } else {
        set left [expr {($box_left - $box_right) / 2.0}]
        set bottom [expr {($box_bottom - $box_top) / 2.0}]
    }
    move to [expr {$x + $left}]um [expr {$y + $bottom}]um
    select clear
}

proc layout::rect {layer x0 y0 x1 y1} {
    check_layer $layer
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a cut with its landing pad on each metal; TopVia1 (via5) lands on TopMetal1
proc layout::via {cut x y} {
    lassign [dict get {
        m2contact {metal1 metal2 0.1 0.2 0.2}
        m3contact {metal2 metal3 0.1 0.2 0.2}
        via3 {metal3 metal4 0.1 0.2 0.2}
        via4 {metal4 metal5 0.1 0.2 0.2}
        via5 {metal5 metal6 0.31 0.31 0.82}
    } $cut] lower upper half lower_half upper_half
    foreach {layer size} [list $lower $lower_half $upper $upper_half $cut $half] {
        rect $layer [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
    }
}

# cuts from metal$low up to metal$high at one point
proc layout::stack {x y low high} {
    set cuts {m2contact m3contact via3 via4 via5}
    for {set level $low} {$level < $high} {incr level} {
        via [lindex $cuts $level-1] $x $y
    }
}

proc layout::pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# unit centres of a pattern laid out from x y in steps of dx dy
proc layout::pattern_units {pattern x y dx dy} {
    set units {}
    foreach name $pattern {
        lappend units $name $x $y
        set x [expr {$x + $dx}]
        set y [expr {$y + $dy}]
    }
    return $units
}

# centroid of each group in a list of name x y triples; D is a dummy
proc layout::centroids {units} {
    if {[llength $units] == 0 || [llength $units] % 3 != 0} {
        error "units must be given as name, x and y"
    }
    set centres [dict create]
    foreach {name x y} $units {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "unit $name has no centre ($x, $y)"
        }
        if {$name eq "D"} continue
        dict lappend centres $name [list $x $y]
    }
    dict for {name points} $centres {
        set sx 0.0
        set sy 0.0
        foreach point $points {
            lassign $point x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        set count [llength $points]
        dict set centres $name [list [expr {$sx / $count}] [expr {$sy / $count}]]
    }
    return $centres
}

# every group of a common-centroid pattern must share one centroid
proc layout::check_centroid {label units} {
    set centres [centroids $units]
    if {[dict size $centres] < 2} {
        error "$label: a common centroid needs two groups"
    }
    set first [lindex [dict keys $centres] 0]
    lassign [dict get $centres $first] x0 y0
    dict for {name centre} $centres {
        lassign $centre x y
        if {hypot($x - $x0, $y - $y0) > 0.001} {
            error [format "%s: centroid of %s at (%.3f, %.3f), of %s at (%.3f, %.3f)" \
                $label $name $x $y $first $x0 $y0]
        }
    }
    return [list $x0 $y0]
}

# two groups drawn as mirror images about the line x = axis
proc layout::check_mirror {label units axis} {
    set centres [centroids $units]
    if {[dict size $centres] != 2} {
        error "$label: a mirrored pair needs exactly two groups"
    }
    lassign [dict values $centres] first second
    lassign $first x0 y0
    lassign $second x1 y1
    if {abs($x0 + $x1 - 2.0 * $axis) > 0.001 || abs($y0 - $y1) > 0.001} {
        error [format "%s: centroids (%.3f, %.3f) and (%.3f, %.3f) are not mirrored about x = %.3f" \
            $label $x0 $y0 $x1 $y1 $axis]
    }
}

proc layout::finish {cell} {
    select clear
    gds write $cell.gds
    if {![file exists $cell.gds]} {
        fail "no $cell.gds was written"
    }
    exit 0
}
