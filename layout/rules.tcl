# tclsh layout/rules.tcl LAYOUT.gds ?NETLIST?
#
# Measures two of the kit's rules on a drawn layout: the largest distance from
# any part of an N+ area outside an n-well to a substrate tie (LU.b), and the
# count of spacing faults beside wide metal. The kit's own DRC deck runs in
# signoff as well; this is the project's own measurement. Given the netlist
# that signoff simulates, it first checks that each port of the layout's top
# cell there is labelled in this layout, so the figures belong to that cell.

namespace eval rules {
    variable file ""
    variable map [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    # sample pitch of the N+ areas, um; the distance found is at most
    # 0.71 of it short of the true one
    variable pitch 0.05
    # wide-metal spacing: layers, width above which a line is wide, least
    # space over a run above the given length, um
    variable spacing {
        Metal1    {{0.3 1 0.22} {10 10 0.6}}
        Metal2    {{0.39 1 0.24} {10 10 0.6}}
        Metal3    {{0.39 1 0.24} {10 10 0.6}}
        Metal4    {{0.39 1 0.24} {10 10 0.6}}
        Metal5    {{0.39 1 0.24} {10 10 0.6}}
        TopMetal2 {{5 50 5}}
    }
}

proc rules::fail {message} {
    variable file
    if {$file ne ""} {
        error "rules.tcl: $file: $message"
    }
    error "rules.tcl: $message"
}

# GDS layer number of a drawing layer, from the kit's layer properties
proc rules::layer {name} {
    variable map
    if {[catch {open $map} channel]} {
        fail "cannot read the kit's layer map $map"
    }
    set text [read $channel]
    close $channel
    if {[regexp "<name>[string map {. \\.} $name]\\.drawing</name>\\s*<source>(\\d+/\\d+)</source>" $text -> number]} {
        return $number
    }
    fail "layer $name is unknown to the kit"
}

# GDS reading

proc rules::real8 {bytes} {
    binary scan $bytes cu8 b
    set sign [expr {[lindex $b 0] & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {([lindex $b 0] & 0x7f) - 64}]
    set mantissa 0.0
    foreach byte [lrange $b 1 end] {
        set mantissa [expr {$mantissa * 256.0 + $byte}]
    }
    return [expr {$sign * $mantissa / pow(2, 56) * pow(16, $exponent)}]
}

# structures of a GDS file: a dict of name -> list of elements
proc rules::read_gds {path} {
    variable file $path
    if {![file isfile $path]} {
        fail "no such layout"
    }
    if {[catch {open $path rb} channel]} {
        fail "unreadable layout"
    }
    set data [read $channel]
    close $channel
    set size [string length $data]
    set position 0
    set structures {}
    set unit ""
    set element {}
    set name ""
    set first 1
    set ended 0
    while {$position < $size} {
        if {[binary scan $data @${position}Sucu length type] != 2 || $length < 4 || $position + $length > $size} {
            fail "garbled record at byte $position"
        }
        set body [string range $data $position+4 [expr {$position + $length - 1}]]
        incr position $length
        if {$first && $type != 0x00} {
            fail "not a GDS stream"
        }
        set first 0
        switch -- $type {
            3 {
                set unit [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            4 {
                set ended 1
                break
            }
            6 {
                set name [string trimright $body \0]
                dict set structures $name {}
            }
            8 - 9 - 10 - 11 - 12 - 45 {
                set element [dict create kind $type layer "" width 0 reflect 0 angle 0.0 magnitude 1.0 xy {}]
            }
            13 {
                binary scan $body Su value
                dict set element layer $value
            }
            14 - 46 {
                binary scan $body Su value
                dict set element layer [dict get $element layer]/$value
            }
            15 {
                binary scan $body I value
                dict set element width [expr {abs($value)}]
            }
            16 {
                binary scan $body I* values
                dict set element xy $values
            }
            18 {
                dict set element reference [string trimright $body \0]
            }
            25 {
                dict set element text [string trimright $body \0]
            }
            19 {
                binary scan $body SS columns rows
                dict set element array [list $columns $rows]
            }
            26 {
                binary scan $body Su flags
                dict set element reflect [expr {($flags & 0x8000) != 0}]
            }
            27 {
                dict set element magnitude [real8 $body]
            }
            28 {
                dict set element angle [real8 $body]
            }
            17 {
                if {$name eq ""} {
                    fail "element outside a structure"
                }
                if {[dict exists $element kind] && [dict get $element kind] in {8 9 12 45 10 11}} {
                    dict lappend structures $name $element
                }
                set element {}
            }
        }
    }
    if {!$ended || $unit eq ""} {
        fail "the stream ends before ENDLIB"
    }
    return [list $unit $structures]
}

# rectangles of a rectilinear polygon, by horizontal slabs
proc rules::polygon_rects {points} {
    set edges {}
    set ys {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x0 y0
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x1 y1
        if {$x0 != $x1 && $y0 != $y1} {
            fail "a polygon is not rectilinear"
        }
        if {$x0 == $x1 && $y0 != $y1} {
            lappend edges [list $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
        }
        lappend ys $y0
    }
    set ys [lsort -real -unique $ys]
    set rects {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set xs {}
        foreach edge $edges {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend xs $x
            }
        }
        set xs [lsort -real $xs]
        foreach {left right} $xs {
            if {$right ne "" && $right > $left} {
                lappend rects [list $left $low $right $high]
            }
        }
    }
    return $rects
}

proc rules::path_rects {points width} {
    set half [expr {$width / 2.0}]
    set rects {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x1 eq ""} {
            break
        }
        if {$x0 != $x1 && $y0 != $y1} {
            fail "a path is not rectilinear"
        }
        lappend rects [list [expr {min($x0, $x1) - ($x0 == $x1 ? $half : 0)}] \
                            [expr {min($y0, $y1) - ($y0 == $y1 ? $half : 0)}] \
                            [expr {max($x0, $x1) + ($x0 == $x1 ? $half : 0)}] \
                            [expr {max($y0, $y1) + ($y0 == $y1 ? $half : 0)}]]
    }
    return $rects
}

proc rules::transform_point {x y reflect angle magnitude dx dy} {
    if {$reflect} {
        set y [expr {-$y}]
    }
    set turns [expr {round($angle / 90.0) % 4}]
    if {abs($angle - 90.0 * round($angle / 90.0)) > 1e-6} {
        fail "a reference is turned by $angle degrees"
    }
    switch $turns {
        1 {lassign [list [expr {-$y}] $x] x y}
        2 {lassign [list [expr {-$x}] [expr {-$y}]] x y}
        3 {lassign [list $y [expr {-$x}]] x y}
    }
    return [list [expr {$x * $magnitude + $dx}] [expr {$y * $magnitude + $dy}]]
}

# flat rectangles of every layer under a structure, in database units
proc rules::flatten {structures name transforms depth} {
    if {$depth > 64} {
        fail "references nest too deep at $name"
    }
    if {![dict exists $structures $name]} {
        fail "structure $name is referenced but not defined"
    }
    set shapes {}
    foreach element [dict get $structures $name] {
        set kind [dict get $element kind]
        set xy [dict get $element xy]
        if {$kind in {10 11}} {
            set reference [dict get $element reference]
            set step [list [dict get $element reflect] [dict get $element angle] [dict get $element magnitude]]
            set origins {}
            if {$kind == 10} {
                lappend origins [lrange $xy 0 1]
            } else {
                lassign [dict get $element array] columns rows
                lassign $xy x0 y0 xc yc xr yr
                for {set c 0} {$c < $columns} {incr c} {
                    for {set r 0} {$r < $rows} {incr r} {
                        lappend origins [list \
                            [expr {$x0 + $c * ($xc - $x0) / double($columns) + $r * ($xr - $x0) / double($rows)}] \
                            [expr {$y0 + $c * ($yc - $y0) / double($columns) + $r * ($yr - $y0) / double($rows)}]]
                    }
                }
            }
            foreach origin $origins {
                set inner [flatten $structures $reference [linsert $transforms 0 [concat $step $origin]] [expr {$depth + 1}]]
                dict for {layer rects} $inner {
                    dict lappend shapes $layer {*}$rects
                }
            }
            continue
        }
        switch $kind {
            12 {continue}
            8 {set rects [polygon_rects [lrange $xy 0 end-2]]}
            45 {set rects [polygon_rects [lrange $xy 0 end-2]]}
            9 {set rects [path_rects $xy [dict get $element width]]}
        }
        set placed {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            set corners [list $x0 $y0 $x1 $y1]
            foreach transform $transforms {
                lassign $transform reflect angle magnitude dx dy
                lassign $corners a b c d
                lassign [transform_point $a $b $reflect $angle $magnitude $dx $dy] a b
                lassign [transform_point $c $d $reflect $angle $magnitude $dx $dy] c d
                set corners [list $a $b $c $d]
            }
            lassign $corners a b c d
            lappend placed [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
        }
        dict lappend shapes [dict get $element layer] {*}$placed
    }
    return $shapes
}

# layers of the top structure as rectangles in um
proc rules::load {path} {
    lassign [read_gds $path] unit structures
    set referenced {}
    dict for {name elements} $structures {
        foreach element $elements {
            if {[dict exists $element reference]} {
                lappend referenced [dict get $element reference]
            }
        }
    }
    set tops {}
    foreach name [dict keys $structures] {
        if {$name ni $referenced} {
            lappend tops $name
        }
    }
    if {[llength $tops] != 1} {
        fail "[llength $tops] top structures, one expected"
    }
    set top [lindex $tops 0]
    set labels {}
    foreach element [dict get $structures $top] {
        if {[dict exists $element text]} {
            lappend labels [dict get $element text]
        }
    }
    set layers [dict create top $top labels [lsort -unique $labels]]
    dict for {layer rects} [flatten $structures $top {} 0] {
        set scaled {}
        foreach rect $rects {
            set um {}
            foreach value $rect {
                lappend um [expr {round($value) * $unit}]
            }
            lappend scaled $um
        }
        dict set layers $layer $scaled
    }
    return $layers
}

proc rules::shapes {layers name} {
    set number [layer $name]
    if {[dict exists $layers $number]} {
        return [dict get $layers $number]
    }
    return {}
}

# geometry

proc rules::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}
}

# rect less every cutter, as rectangles
proc rules::subtract {rects cutters} {
    foreach cutter $cutters {
        lassign $cutter cx0 cy0 cx1 cy1
        set left {}
        foreach rect $rects {
            if {![overlaps $rect $cutter]} {
                lappend left $rect
                continue
            }
            lassign $rect x0 y0 x1 y1
            if {$y0 < $cy0} {lappend left [list $x0 $y0 $x1 $cy0]}
            if {$y1 > $cy1} {lappend left [list $x0 $cy1 $x1 $y1]}
            set bottom [expr {max($y0, $cy0)}]
            set top [expr {min($y1, $cy1)}]
            if {$x0 < $cx0} {lappend left [list $x0 $bottom $cx0 $top]}
            if {$x1 > $cx1} {lappend left [list $cx1 $bottom $x1 $top]}
        }
        set rects $left
    }
    return $rects
}

proc rules::distance {x y rect} {
    lassign $rect x0 y0 x1 y1
    set dx [expr {$x < $x0 ? $x0 - $x : ($x > $x1 ? $x - $x1 : 0.0)}]
    set dy [expr {$y < $y0 ? $y0 - $y : ($y > $y1 ? $y - $y1 : 0.0)}]
    expr {hypot($dx, $dy)}
}

# LU.b: largest distance from an N+ area outside an n-well to a substrate tie
proc rules::latchup {layers} {
    variable pitch
    set activ [shapes $layers Activ]
    set psd [shapes $layers pSD]
    set nwell [shapes $layers NWell]
    set contacts [shapes $layers Cont]

    set nplus {}
    foreach rect $activ {
        set near {}
        foreach cutter [concat $psd $nwell] {
            if {[overlaps $rect $cutter]} {
                lappend near $cutter
            }
        }
        lappend nplus {*}[subtract [list $rect] $near]
    }

    set ties {}
    foreach rect $activ {
        foreach implant $psd {
            if {![overlaps $rect $implant]} {
                continue
            }
            lassign $rect x0 y0 x1 y1
            lassign $implant px0 py0 px1 py1
            set tie [list [expr {max($x0, $px0)}] [expr {max($y0, $py0)}] [expr {min($x1, $px1)}] [expr {min($y1, $py1)}]]
            set outside [subtract [list $tie] $nwell]
            foreach piece $outside {
                foreach contact $contacts {
                    if {[overlaps $piece $contact]} {
                        lappend ties $piece
                        break
                    }
                }
            }
        }
    }

    set worst 0.0
    if {![llength $nplus]} {
        return $worst
    }
    if {![llength $ties]} {
        return inf
    }
    foreach rect $nplus {
        lassign $rect x0 y0 x1 y1
        set columns [expr {max(1, int(ceil(($x1 - $x0) / $pitch)))}]
        set rows [expr {max(1, int(ceil(($y1 - $y0) / $pitch)))}]
        for {set i 0} {$i <= $columns} {incr i} {
            set x [expr {$x0 + ($x1 - $x0) * $i / $columns}]
            for {set j 0} {$j <= $rows} {incr j} {
                set y [expr {$y0 + ($y1 - $y0) * $j / $rows}]
                set nearest inf
                foreach tie $ties {
                    set d [distance $x $y $tie]
                    if {$d < $nearest} {
                        set nearest $d
                        if {$d <= $worst} {
                            break
                        }
                    }
                }
                if {$nearest > $worst} {
                    set worst $nearest
                }
            }
        }
    }
    return $worst
}

# connected pieces of a layer: a list of lists of rectangles
proc rules::pieces {rects} {
    set rects [lsort -real -index 0 $rects]
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax0 ay0 ax1 ay1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx0 by0 bx1 by1
            if {$bx0 > $ax1} {
                break
            }
            if {$ay0 <= $by1 && $by0 <= $ay1} {
                set a $i
                while {$parent($a) != $a} {set a $parent($a)}
                set b $j
                while {$parent($b) != $b} {set b $parent($b)}
                set parent($a) $b
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {$parent($a) != $a} {set a $parent($a)}
        dict lappend groups $a [lindex $rects $i]
    }
    return [dict values $groups]
}

# merged slabs of one piece, horizontal or (turned) vertical
proc rules::slabs {rects} {
    set ys {}
    foreach rect $rects {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    set open {}
    set result {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set spans {}
        foreach rect $rects {
            lassign $rect x0 y0 x1 y1
            if {$y0 <= $low && $y1 >= $high} {
                lappend spans [list $x0 $x1]
            }
        }
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x0 x1
            if {[llength $merged] && $x0 <= [lindex $merged end 1]} {
                lset merged end 1 [expr {max([lindex $merged end 1], $x1)}]
            } else {
                lappend merged $span
            }
        }
        set next {}
        foreach span $merged {
            if {[dict exists $open $span]} {
                dict set next $span [dict get $open $span]
            } else {
                dict set next $span $low
            }
        }
        dict for {span start} $open {
            if {![dict exists $next $span]} {
                lappend result [list [lindex $span 0] $start [lindex $span 1] $low]
            }
        }
        set open $next
    }
    dict for {span start} $open {
        lappend result [list [lindex $span 0] $start [lindex $span 1] [lindex $ys end]]
    }
    return $result
}

proc rules::turn {rects} {
    lmap rect $rects {lassign $rect x0 y0 x1 y1; list $y0 $x0 $y1 $x1}
}

# space faults beside wide lines of one layer: pairs of pieces that break it
proc rules::wide_spacing {rects limits} {
    set pieces [pieces $rects]
    set faults {}
    set index 0
    foreach piece $pieces {
        set wide [concat [slabs $piece] [turn [slabs [turn $piece]]]]
        foreach rect $wide {
            lassign $rect ax0 ay0 ax1 ay1
            set width [expr {min($ax1 - $ax0, $ay1 - $ay0)}]
            foreach limit $limits {
                lassign $limit least run space
                if {$width <= $least} {
                    continue
                }
                set other 0
                foreach neighbour $pieces {
                    if {$other == $index || [dict exists $faults [lsort -integer [list $index $other]]]} {
                        incr other
                        continue
                    }
                    # facing lengths within the space, on each side
                    set facing {}
                    foreach shape $neighbour {
                        lassign $shape bx0 by0 bx1 by1
                        set overlap_x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
                        set overlap_y [expr {min($ay1, $by1) - max($ay0, $by0)}]
                        if {$overlap_x > 0} {
                            set gap [expr {max($by0 - $ay1, $ay0 - $by1)}]
                            if {$gap >= 0 && $gap < $space} {
                                dict lappend facing [expr {$by0 >= $ay1 ? "top" : "bottom"}] \
                                    [list [expr {max($ax0, $bx0)}] [expr {min($ax1, $bx1)}]]
                            }
                        }
                        if {$overlap_y > 0} {
                            set gap [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
                            if {$gap >= 0 && $gap < $space} {
                                dict lappend facing [expr {$bx0 >= $ax1 ? "right" : "left"}] \
                                    [list [expr {max($ay0, $by0)}] [expr {min($ay1, $by1)}]]
                            }
                        }
                    }
                    dict for {side spans} $facing {
                        set start ""
                        foreach span [lsort -real -index 0 $spans] {
                            lassign $span low high
                            if {$start eq "" || $low > $end} {
                                set start $low
                                set end $high
                            } else {
                                set end [expr {max($end, $high)}]
                            }
                            if {$end - $start > $run} {
                                dict set faults [lsort -integer [list $index $other]] 1
                            }
                        }
                    }
                    incr other
                }
            }
        }
        incr index
    }
    return [dict size $faults]
}

proc rules::spacing {layers} {
    variable spacing
    set total 0
    dict for {name limits} $spacing {
        set rects [shapes $layers $name]
        if {[llength $rects]} {
            incr total [wide_spacing $rects $limits]
        }
    }
    return $total
}

# the ports of the cell's subcircuit in a netlist, each labelled in the layout
proc rules::match_netlist {layers netlist} {
    variable file
    set cell [dict get $layers top]
    if {[catch {open $netlist} channel]} {
        fail "cannot read the netlist $netlist"
    }
    set text [read $channel]
    close $channel
    set ports ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            set ports [lrange $fields 2 end]
        }
    }
    if {$ports eq ""} {
        fail "the netlist $netlist has no subcircuit $cell"
    }
    foreach port $ports {
        if {$port ni [dict get $layers labels]} {
            fail "port $port of $cell in $netlist has no label in the layout"
        }
    }
}

proc rules::main {path netlist} {
    set layers [load $path]
    if {$netlist ne ""} {
        match_netlist $layers $netlist
    }
    set worst [latchup $layers]
    set faults [spacing $layers]
    if {$worst eq "inf"} {
        puts "an N+ area has no substrate tie in the layout"
        set worst 1e6
    }
    puts [format "lu_b_max_um = %.2f" $worst]
    puts "wide_space_faults = $faults"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {1 2}} {
        puts stderr "usage: tclsh layout/rules.tcl LAYOUT.gds ?NETLIST?"
        exit 2
    }
    if {[catch {rules::main [lindex $argv 0] [lindex $argv 1]} message]} {
        puts stderr $message
        exit 1
    }
}
