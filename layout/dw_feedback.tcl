source [file join [file dirname [info script]] common.tcl]

# unit capacitors on an 8 um pitch, core column c and row r centred at
# (8c, 8r); the P half is drawn as the mirror image of the N half about
# x = axis, so both halves leave the cell on its lower edge
namespace eval feedback {
    variable pitch 8.0
    variable axis 28.0
}

proc feedback::um {value} {
    return [format %.3f $value]
}

proc feedback::rect {layer x0 y0 x1 y1} {
    layout::rect $layer [um $x0] [um $y0] [um $x1] [um $y1]
}

proc feedback::via {cut x y} {
    layout::via $cut [um $x] [um $y]
}

proc feedback::stack {x y low high} {
    layout::stack [um $x] [um $y] $low $high
}

proc feedback::mirror_x {x} {
    variable axis
    return [expr {2 * $axis - $x}]
}

# a rectangle and its mirror image
proc feedback::twin {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [mirror_x $x1] $y0 [mirror_x $x0] $y1
}

proc feedback::twin_via {cut x y} {
    via $cut $x $y
    via $cut [mirror_x $x] $y
}

proc feedback::twin_stack {x y low high} {
    stack $x $y $low $high
    stack [mirror_x $x] $y $low $high
}

# a vertical or horizontal wire of the given width between two points
proc feedback::wire {layer width x0 y0 x1 y1} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
        [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
}

proc feedback::twin_wire {layer width x0 y0 x1 y1} {
    wire $layer $width $x0 $y0 $x1 $y1
    wire $layer $width [mirror_x $x0] $y0 [mirror_x $x1] $y1
}

# Metal1 at a contact that carries a via is too small for M1.d, so it is
# widened away from the gate.
proc feedback::pad {x y side} {
    rect metal1 [expr {min($x, $x + 0.9 * $side)}] [expr {$y - 0.08}] [expr {max($x, $x + 0.9 * $side)}] [expr {$y + 0.08}]
    set outer [expr {$x + 0.9 * $side}]
    rect metal1 [expr {min($outer, $outer - 0.5 * $side)}] [expr {$y - 0.25}] [expr {max($outer, $outer - 0.5 * $side)}] [expr {$y + 0.25}]
    return [expr {$outer - 0.25 * $side}]
}

if {[catch {
    layout::start dw_feedback
    set pitch $feedback::pitch
    set axis $feedback::axis

    # capacitor array, top row first: N and P are the input units of each
    # side, FN and FP the feedback units, D a dummy
    set core {
        {P N N N  P  P P N}
        {P D N FN FP P D N}
        {P N N N  P  P P N}
    }
    set units {}
    foreach line [lreverse $core] row {0 1 2} {
        foreach kind $line column {0 1 2 3 4 5 6 7} {
            lappend units $kind $column $row
        }
    }
    set ring {}
    for {set column -1} {$column <= 8} {incr column} {
        lappend ring $column -1 $column 3
    }
    for {set row 0} {$row <= 2} {incr row} {
        lappend ring -1 $row 8 $row
    }

    # matching: the input units share one centroid, the feedback units sit
    # point-symmetric about it, and the P half mirrors the N half
    set input_units {}
    set feedback_units {}
    set half_units {}
    foreach {kind column row} $units {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        switch $kind {
            N - P {lappend input_units $kind $x $y; lappend half_units $kind $x $y}
            FN - FP {lappend feedback_units F $x $y; lappend half_units $kind $x $y}
        }
    }
    set centre [layout::check_centroid "input units XCN XCP" $input_units]
    layout::check_centroid "feedback units about the input centroid" \
        [concat $feedback_units [list C {*}$centre]]
    foreach {first second} {N P FN FP} {
        set pair {}
        foreach {kind x y} $half_units {
            if {$kind eq $first} {lappend pair A $x $y}
            if {$kind eq $second} {lappend pair B $x $y}
        }
        layout::check_mirror "$first and $second halves" $pair $axis
    }

    # The top plate contact is narrowed (ccov 40) to leave room for a
    # TopMetal1 strip in every column gap.
    set unit {w 5 l 5 ccov 40}
    set count [dict create N 0 P 0 D 0]
    foreach {kind column row} $units {
        switch $kind {
            FN - FP {set name XC$kind}
            D {set name XDUM[dict get $count D]; dict incr count D}
            default {set name XC$kind[dict get $count $kind]; dict incr count $kind}
        }
        layout::device $name cap_cmim [expr {$column * $pitch}] [expr {$row * $pitch}] $unit
    }
    foreach {column row} $ring {
        layout::device XDUM[dict get $count D] cap_cmim [expr {$column * $pitch}] [expr {$row * $pitch}] $unit
        dict incr count D
    }

    # input bottom plates joined by Metal5 bridges inside each half
    set kinds {}
    foreach {kind column row} $units {
        dict set kinds $column,$row $kind
    }
    foreach {kind column row} $units {
        if {$kind ni {N P}} continue
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {[dict exists $kinds [expr {$column + 1}],$row] && [dict get $kinds [expr {$column + 1}],$row] eq $kind} {
            feedback::rect metal5 [expr {$x + 3.0}] [expr {$y - 1.0}] [expr {$x + 5.0}] [expr {$y + 1.0}]
        }
        if {[dict exists $kinds $column,[expr {$row + 1}]] && [dict get $kinds $column,[expr {$row + 1}]] eq $kind} {
            feedback::rect metal5 [expr {$x - 1.0}] [expr {$y + 3.0}] [expr {$x + 1.0}] [expr {$y + 5.0}]
        }
    }

    # input top plates into TopMetal1 strips in the column gaps
    set gaps {1 12 2 12 3 20 7 60}
    foreach {kind column row} $units {
        if {$kind ne "N"} continue
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        set gap [dict get $gaps $column]
        feedback::twin metal6 [expr {min($x, $gap - 0.82)}] [expr {$y - 0.82}] [expr {max($x, $gap + 0.82)}] [expr {$y + 0.82}]
    }

    # DETN and DETP strips down to their buses below the ring, and on to
    # the pins; the buses are on Metal5, so each half's strips cross the
    # other's bus
    set detn_bus -14.0
    set detp_bus -16.0
    set stub -19.5
    foreach {gap low} [list 12 $detn_bus 20 $stub 60 $detn_bus] {
        feedback::rect metal6 [expr {$gap - 0.82}] [expr {$low - 0.82}] [expr {$gap + 0.82}] 16.82
        set low [expr {$low == $stub ? $stub : $detp_bus}]
        feedback::rect metal6 [expr {[feedback::mirror_x $gap] - 0.82}] [expr {$low - 0.82}] [expr {[feedback::mirror_x $gap] + 0.82}] 16.82
        feedback::via via5 $gap $detn_bus
        feedback::via via5 [feedback::mirror_x $gap] $detp_bus
    }
    feedback::wire metal5 0.8 12 $detn_bus 60 $detn_bus
    feedback::wire metal5 0.8 [feedback::mirror_x 60] $detp_bus [feedback::mirror_x 12] $detp_bus
    feedback::twin_stack 20 $stub 3 5
    feedback::twin_via via5 20 $stub

    # feedback units: the upper plate of each onto the nearest bottom plate
    # of its own side through the centre gap, turned by 180 degrees for FP
    # because the gap is shared
    feedback::rect metal6 23.08 9.18 28.82 10.82
    feedback::via via5 28 10
    feedback::rect metal5 27.69 9.69 28.31 13.0
    feedback::rect metal5 23.6 12.4 28.31 13.0
    feedback::rect metal6 27.18 5.18 32.92 6.82
    feedback::via via5 28 6
    feedback::rect metal5 27.69 3.0 28.31 6.31
    feedback::rect metal5 27.69 3.0 32.4 3.6

    # VREF shields in the three gaps round each feedback unit, which keep
    # the edges of XCFN's AMP plate from the INN plates beside it
    feedback::twin metal5 20.3 4.0 27.4 4.4
    feedback::twin metal5 20.3 11.5 27.4 11.9
    feedback::twin metal5 19.7 4.0 20.3 11.9
    feedback::twin_stack 20 4.2 2 5
    feedback::twin_wire metal2 0.4 20 4.2 20 -8
    feedback::twin_stack 20 -8 2 5

    # lower plates of XCFN (AMP) and XCFP (VREF) straight down on Metal2
    set bottom -27.0
    feedback::twin_stack 24 8 2 5
    feedback::twin_wire metal2 0.4 24 8 24 $bottom

    # INN and INP links between the parts of each half, below row 0; INN on
    # Metal4, INP on Metal3 at another height, so that they never overlap
    set inn_link -3.55
    set inp_link -4.45
    foreach x {16 56} {
        feedback::rect metal5 [expr {$x - 0.4}] [expr {$inn_link - 0.35}] [expr {$x + 0.4}] -3.0
        feedback::via via4 $x $inn_link
    }
    feedback::wire metal4 0.4 16 $inn_link 56 $inn_link
    foreach x {0 40} {
        feedback::rect metal5 [expr {$x - 0.4}] [expr {$inp_link - 0.2}] [expr {$x + 0.4}] -3.0
        feedback::stack $x $inp_link 3 5
    }
    feedback::wire metal3 0.4 0 $inp_link 40 $inp_link

    # INN on Metal4 and INP on Metal3 down to the device row and the pins
    set device_y -21.0
    set branch -18.0
    feedback::wire metal4 0.4 16 $inn_link 16 $bottom
    feedback::wire metal4 0.4 -1.5 $branch 16 $branch
    feedback::stack -1.5 $branch 1 4
    feedback::wire metal1 0.3 -1.5 $branch -1.5 $device_y
    feedback::wire metal3 0.4 40 $inp_link 40 $bottom
    feedback::wire metal3 0.4 40 $branch 57.5 $branch
    feedback::stack 57.5 $branch 1 3
    feedback::wire metal1 0.3 57.5 $branch 57.5 $device_y

    # core dummies: upper and lower plates joined, then out to the ring
    # under the neighbouring input unit
    feedback::twin metal6 3.18 7.18 8.0 8.82
    feedback::twin metal5 3.69 7.69 5.0 8.31
    feedback::twin_via via5 4 8
    feedback::twin_via via4 4 8
    feedback::twin_wire metal4 0.4 -8 8 4 8
    feedback::twin_via via4 -8 8

    # ring dummies: each upper plate through TopVia1 onto its own lower
    # plate, the lower plates joined all round on VREF
    foreach {column row} $ring {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {$row == -1} {
            set dx 0; set dy -1
        } elseif {$row == 3} {
            set dx 0; set dy 1
        } elseif {$column == -1} {
            set dx -1; set dy 0
        } else {
            set dx 1; set dy 0
        }
        set vx [expr {$x + 4.19 * $dx}]
        set vy [expr {$y + 4.19 * $dy}]
        if {$dx == 0} {
            feedback::rect metal6 [expr {$x - 0.92}] [expr {min($y, $vy - 0.71 * $dy)}] [expr {$x + 0.92}] [expr {max($y, $vy - 0.71 * $dy)}]
            feedback::rect metal5 [expr {$x - 0.31}] [expr {min($y, $vy + 0.31 * $dy)}] [expr {$x + 0.31}] [expr {max($y, $vy + 0.31 * $dy)}]
        } else {
            feedback::rect metal6 [expr {min($x, $vx - 0.71 * $dx)}] [expr {$y - 0.82}] [expr {max($x, $vx - 0.71 * $dx)}] [expr {$y + 0.82}]
            feedback::rect metal5 [expr {min($x, $vx + 0.31 * $dx)}] [expr {$y - 0.31}] [expr {max($x, $vx + 0.31 * $dx)}] [expr {$y + 0.31}]
        }
        feedback::via via5 $vx $vy
    }
    foreach {column row} $ring {
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {$row in {-1 3} && $column < 8} {
            feedback::rect metal5 [expr {$x + 3.0}] [expr {$y - 1.0}] [expr {$x + 5.0}] [expr {$y + 1.0}]
        }
        if {$column in {-1 8} && $row >= 0} {
            feedback::rect metal5 [expr {$x - 1.0}] [expr {$y - 5.0}] [expr {$x + 1.0}] [expr {$y - 3.0}]
        }
    }

    # VREF: the ring onto XCFP's lower plate wire
    feedback::stack 32 -8 2 5

    # device row below the array: pseudo-resistor and hold switch of each
    # side in one well, the switch at the outer end with its gate contact
    # facing the block edge; room is left between the row and the pins
    set pmos {w 0.3 guard 0 viadrn 0 viasrc 0 viagate 0}
    set devices {
        XRN 6.0  {l 10 topc 1 botc 0}
        XSN -5.0 {l 2 topc 0 botc 1}
    }
    foreach {name x parameters} $devices {
        set twin [string map {N P} $name]
        layout::device $name sg13_hv_pmos $x $device_y [dict merge $pmos $parameters]
        layout::device $twin sg13_hv_pmos [feedback::mirror_x $x] $device_y [dict merge $pmos $parameters] 1
    }

    # wells: AMP on the N side, VREF on the P side, each with its tie
    feedback::twin nwell -7.2 [expr {$device_y - 1.0}] 13.4 [expr {$device_y + 1.0}]
    feedback::twin hvnsubstratendiff 12.4 [expr {$device_y - 0.3}] 12.7 [expr {$device_y + 0.3}]
    feedback::twin hvnsubstratencontact 12.47 [expr {$device_y - 0.23}] 12.63 [expr {$device_y + 0.23}]
    feedback::twin metal1 12.35 [expr {$device_y - 0.3}] 12.75 [expr {$device_y + 0.3}]

    # inner drains (INN, INP) joined level with the contacts
    feedback::twin metal1 -3.94 [expr {$device_y - 0.08}] 0.94 [expr {$device_y + 0.08}]

    # outer diffusions of the pseudo-resistors onto the well ties; XRN's
    # gate is on AMP, XRP's on INP
    feedback::twin metal1 11.06 [expr {$device_y - 0.08}] 12.75 [expr {$device_y + 0.08}]
    feedback::twin_via m2contact 12.55 $device_y
    feedback::rect metal1 10.8 [expr {$device_y + 0.29}] 11.32 [expr {$device_y + 0.45}]
    feedback::rect metal1 11.06 [expr {$device_y - 0.08}] 11.32 [expr {$device_y + 0.45}]
    feedback::rect metal1 [feedback::mirror_x 1.32] [expr {$device_y + 0.29}] [feedback::mirror_x 0.8] [expr {$device_y + 0.45}]
    feedback::rect metal1 [feedback::mirror_x 0.94] [expr {$device_y - 0.08}] [feedback::mirror_x 0.68] [expr {$device_y + 0.45}]

    # switch outer diffusion onto the well's net
    set outer [feedback::pad -6.19 $device_y -1]
    feedback::via m2contact $outer $device_y
    feedback::via m2contact [feedback::mirror_x $outer] $device_y
    feedback::wire metal1 0.16 [feedback::mirror_x -6.19] $device_y [feedback::mirror_x -7.09] $device_y
    feedback::rect metal1 [feedback::mirror_x -6.59] [expr {$device_y - 0.25}] [feedback::mirror_x -7.09] [expr {$device_y + 0.25}]

    # AMP and VREF under the row
    set under [expr {$device_y - 2.5}]
    feedback::twin_wire metal2 0.4 $outer $under 24 $under
    feedback::twin_wire metal2 0.4 $outer $device_y $outer $under
    feedback::twin_wire metal2 0.4 12.55 $device_y 12.55 $under

    # READY round the outside of the ring, away from every INx shape
    set left -16.0
    set top 32.0
    set right [feedback::mirror_x $left]
    feedback::wire metal1 0.3 $left $bottom $left $top
    feedback::wire metal1 0.3 $left $top $right $top
    feedback::wire metal1 0.3 $right $top $right [expr {$device_y - 4.5}]
    foreach x [list $left $right] gate [list -5.0 [feedback::mirror_x -5.0]] {
        feedback::wire metal1 0.3 $x [expr {$device_y - 4.5}] $gate [expr {$device_y - 4.5}]
        feedback::wire metal1 0.3 $gate [expr {$device_y - 4.5}] $gate [expr {$device_y - 0.37}]
    }

    # pins along the lower edge
    foreach {name x} {INN 16 DETN 20 AMP 24 VREF 32 DETP 36 INP 40} {
        switch $name {
            INN {feedback::stack $x [expr {$bottom + 0.3}] 2 4}
            INP {feedback::stack $x [expr {$bottom + 0.3}] 2 3}
            DETN - DETP {
                feedback::wire metal3 0.4 $x $stub $x [expr {$bottom + 0.3}]
                feedback::via m3contact $x [expr {$bottom + 0.3}]
            }
        }
        layout::pin $name metal2 [feedback::um [expr {$x - 0.2}]] [feedback::um $bottom] \
            [feedback::um [expr {$x + 0.2}]] [feedback::um [expr {$bottom + 0.6}]]
    }
    layout::pin READY metal1 [feedback::um [expr {$left - 0.15}]] [feedback::um $bottom] \
        [feedback::um [expr {$left + 0.15}]] [feedback::um [expr {$bottom + 0.6}]]

    layout::finish dw_feedback
} error]} {
    layout::fail $error
}
