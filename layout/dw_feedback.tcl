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

# a shape of the N half, or its mirror image for side -1
proc feedback::side_rect {side layer x0 y0 x1 y1} {
    if {$side > 0} {
        rect $layer $x0 $y0 $x1 $y1
    } else {
        rect $layer [mirror_x $x1] $y0 [mirror_x $x0] $y1
    }
}

proc feedback::side_via {side cut x y} {
    via $cut [expr {$side > 0 ? $x : [mirror_x $x]}] $y
}

# thick-oxide p+ diffusion, 0.3 um wide
proc feedback::diffusion {side x0 x1 y} {
    side_rect $side hvpdiffusion $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc feedback::contact {side x y} {
    side_rect $side hvpdcontact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    side_rect $side metal1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# gate across the diffusion, contacted once from a pad above or below one end
proc feedback::gate {side x0 x1 y where end} {
    side_rect $side polysilicon $x0 [expr {$y - 0.33}] $x1 [expr {$y + 0.33}]
    set left [expr {$end eq "first" ? $x0 : $x1 - 0.36}]
    set sign [expr {$where eq "high" ? 1 : -1}]
    set near [expr {$y + 0.33 * $sign}]
    set far [expr {$y + 0.79 * $sign}]
    side_rect $side polysilicon $left [expr {min($near, $far)}] [expr {$left + 0.36}] [expr {max($near, $far)}]
    set cut0 [expr {$y + 0.56 * $sign}]
    set cut1 [expr {$y + 0.72 * $sign}]
    side_rect $side pcontact [expr {$left + 0.1}] [expr {min($cut0, $cut1)}] [expr {$left + 0.26}] [expr {max($cut0, $cut1)}]
    set metal0 [expr {$y + 0.51 * $sign}]
    set metal1 [expr {$y + 0.77 * $sign}]
    side_rect $side metal1 [expr {$left + 0.05}] [expr {min($metal0, $metal1)}] [expr {$left + 0.31}] [expr {max($metal0, $metal1)}]
}

# n-well tie
proc feedback::tie {side x y} {
    side_rect $side hvnsubstratendiff [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    side_rect $side hvnsubstratencontact [expr {$x - 0.08}] [expr {$y - 0.23}] [expr {$x + 0.08}] [expr {$y + 0.23}]
    side_rect $side metal1 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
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
    set bottom -35.0
    feedback::twin_stack 24 8 2 5
    feedback::twin_wire metal2 0.4 24 8 24 $bottom

    # VREF shield on Metal3 between the AMP wire and the INN unit below XCFN
    # and the INN link. Without it that wire added about 0.1 fF to Cf.
    feedback::twin metal3 23.0 -3.95 25.0 7.5
    feedback::twin_wire metal3 0.4 20 0 24 0
    feedback::twin_via m3contact 20 0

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

    # INN on Metal4 and INP on Metal3 down to the device rows and the pins
    set device_y -25.0
    set branch -18.0
    set inner -5.08
    feedback::wire metal4 0.4 16 $inn_link 16 $bottom
    feedback::wire metal4 0.4 $inner $branch 16 $branch
    feedback::stack $inner $branch 1 4
    feedback::wire metal1 0.26 $inner $branch $inner $device_y
    feedback::wire metal3 0.4 40 $inp_link 40 $bottom
    feedback::wire metal3 0.4 40 $branch [feedback::mirror_x $inner] $branch
    feedback::stack [feedback::mirror_x $inner] $branch 1 3
    feedback::wire metal1 0.26 [feedback::mirror_x $inner] $branch [feedback::mirror_x $inner] $device_y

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

    # Each pseudo-resistor has a diffusion of its own, with its gate more than
    # 8 um from the switch gate. On a shared diffusion XRP's gate, which is
    # INP, faced XSP's gate at 0.6 um and coupled READY into INP.
    set y $device_y
    foreach side {1 -1} {
        feedback::diffusion $side -7.84 -4.93 $y
        feedback::diffusion $side 2.85 13.53 $y
        foreach x {-7.69 -5.08 3.00 13.38} {
            feedback::contact $side $x $y
        }
        feedback::gate $side -7.5 -5.5 $y low first
        feedback::gate $side 3.19 13.19 $y high [expr {$side > 0 ? "last" : "first"}]
        feedback::tie $side -9.25 $y
        feedback::tie $side 14.25 $y
        feedback::side_rect $side nwell -10.25 [expr {$y - 0.95}] -4.23 [expr {$y + 0.95}]
        feedback::side_rect $side nwell 2.15 [expr {$y - 0.95}] 15.1 [expr {$y + 0.95}]
        feedback::side_rect $side metal1 13.25 [expr {$y - 0.13}] 14.4 [expr {$y + 0.13}]
        feedback::side_via $side m2contact 14.25 $y
    }
    feedback::side_rect -1 metal1 -9.25 [expr {$y - 0.2}] -8.3 [expr {$y + 0.2}]
    feedback::via m2contact -9.25 $y

    # The switch gate is contacted at its source end only, and a Metal1
    # shield on the well's net covers the gate edge on the drain side. Without
    # them the gate poly and its contact strip beside the drain contact gave
    # READY several aF to INN and INP.
    foreach side {1 -1} {
        feedback::side_rect $side metal1 -5.55 [expr {$y - 0.45}] -5.39 [expr {$y + 0.45}]
        feedback::side_rect $side metal1 -5.55 [expr {$y - 2.5}] -5.39 $y
        feedback::side_rect $side metal1 -5.72 [expr {$y - 2.75}] -5.22 [expr {$y - 2.25}]
        feedback::side_via $side m2contact -5.47 [expr {$y - 2.5}]
    }

    # drains on INN and INP joined 2.25 um above the wells, whose fringe to a
    # join over them added 0.3 fF to Cf
    set join [expr {$y + 3.2}]
    foreach side {1 -1} {
        feedback::side_rect $side metal1 -5.21 [expr {$join - 0.13}] 3.13 [expr {$join + 0.13}]
        feedback::side_rect $side metal1 2.87 [expr {$y - 0.13}] 3.13 [expr {$join + 0.13}]
    }

    # XRN's gate onto its AMP source at the outer end; XRP's gate onto INP at
    # the inner end
    feedback::side_rect 1 metal1 12.88 [expr {$y + 0.51}] 13.51 [expr {$y + 0.77}]
    feedback::side_rect 1 metal1 13.25 [expr {$y - 0.13}] 13.51 [expr {$y + 0.77}]
    feedback::side_rect -1 metal1 2.87 [expr {$y + 0.51}] 3.5 [expr {$y + 0.77}]

    # switch sources: XSN's onto HN, XSP's onto VREF below the row
    set outer [feedback::pad -7.69 $y -1]
    feedback::stack $outer $y 1 3
    feedback::via m2contact [feedback::mirror_x $outer] $y
    feedback::wire metal1 0.16 [feedback::mirror_x -7.69] $y [feedback::mirror_x -8.59] $y
    feedback::rect metal1 [feedback::mirror_x -8.09] [expr {$y - 0.25}] [feedback::mirror_x -8.59] [expr {$y + 0.25}]

    # AMP and VREF under the row; on the N side AMP comes from the hold
    # resistance and XSN's well tie
    set under [expr {$y - 2.5}]
    set resistance_x {-12.0 -14.0}
    feedback::wire metal2 0.4 [lindex $resistance_x 1] $under 24 $under
    feedback::wire metal2 0.4 -9.25 $y -9.25 $under
    feedback::wire metal2 0.4 [feedback::mirror_x $outer] $under [feedback::mirror_x 24] $under
    feedback::wire metal2 0.4 [feedback::mirror_x $outer] $y [feedback::mirror_x $outer] $under
    feedback::twin_wire metal2 0.4 14.25 $y 14.25 $under

    # Hold resistance, XSR0 from HN up to HM and XSR1 from HM down to AMP,
    # two 50 um channels side by side between READY and the ring, in one
    # well on AMP with XSN. The gates meet below the channels and go to VSS.
    set low [expr {$y - 0.15}]
    set high [expr {$low + 50.68}]
    foreach x $resistance_x {
        feedback::rect hvpdiffusion [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        feedback::contact 1 $x [expr {$low + 0.15}]
        feedback::contact 1 $x [expr {$high - 0.15}]
        feedback::rect polysilicon [expr {$x - 0.33}] [expr {$low + 0.34}] [expr {$x + 0.33}] [expr {$high - 0.34}]
    }
    lassign $resistance_x hn_x amp_x
    feedback::rect metal1 $amp_x [expr {$high - 0.28}] $hn_x [expr {$high - 0.02}]
    feedback::rect nwell [expr {$amp_x - 0.95}] [expr {$low - 0.8}] [expr {$hn_x + 0.95}] [expr {$high + 0.8}]
    feedback::rect nwell [expr {$hn_x + 0.95}] [expr {$y - 0.95}] -10.25 [expr {$y + 0.95}]
    feedback::stack $hn_x $y 1 3
    feedback::wire metal3 0.4 $hn_x $y $outer $y
    feedback::via m2contact $amp_x $y
    feedback::wire metal2 0.4 $amp_x $y $amp_x $under

    # a second well tie up the channels, so that no p+ lies 20 um from a
    # tie (LU.a)
    set tie_x [expr {($hn_x + $amp_x) / 2.0}]
    set well_tie_y 8.0
    feedback::tie 1 $tie_x $well_tie_y
    feedback::via m2contact $tie_x $well_tie_y
    feedback::wire metal2 0.4 $tie_x $well_tie_y $tie_x $under

    # gates to VSS along the lower edge
    set gate_low [expr {$low + 0.34}]
    set gate_high [expr {$low + 0.7}]
    set gate_x -15.32
    feedback::rect polysilicon [expr {$amp_x - 0.33}] $gate_low [expr {$hn_x + 0.33}] $gate_high
    feedback::rect polysilicon -15.5 $gate_low [expr {$amp_x - 0.33}] $gate_high
    set gate_y [expr {($gate_low + $gate_high) / 2.0}]
    feedback::rect pcontact [expr {$gate_x - 0.08}] [expr {$gate_y - 0.08}] [expr {$gate_x + 0.08}] [expr {$gate_y + 0.08}]
    feedback::rect metal1 [expr {$gate_x - 0.13}] [expr {$y - 0.9}] [expr {$gate_x + 0.13}] [expr {$gate_y + 0.13}]
    feedback::via m2contact $gate_x [expr {$y - 0.7}]

    # HN's load, three units over the hold resistance: lower plates joined
    # on VSS, upper plates on a TopMetal1 strip that drops onto HN's Metal3
    # beside XSN
    set hn_load_x -13.0
    set hn_load_y {-15.0 -22.0 -29.0}
    foreach unit_y $hn_load_y number {0 1 2} {
        layout::device XCH$number cap_cmim $hn_load_x $unit_y {w 5 l 5 ccov 40}
    }
    foreach unit_y [lrange $hn_load_y 1 end] {
        feedback::rect metal5 [expr {$hn_load_x - 1.0}] [expr {$unit_y + 2.9}] [expr {$hn_load_x + 1.0}] [expr {$unit_y + 4.1}]
    }
    feedback::stack $gate_x [lindex $hn_load_y end] 2 5
    feedback::rect metal6 [expr {$hn_load_x - 0.92}] [expr {[lindex $hn_load_y end] - 2.3}] \
        [expr {$hn_load_x + 0.92}] [expr {[lindex $hn_load_y 0] + 2.3}]
    set hn_drop -9.3
    feedback::rect metal6 $hn_load_x [expr {$y - 0.82}] [expr {$hn_drop + 0.82}] [expr {$y + 0.82}]
    feedback::via via5 $hn_drop $y
    feedback::stack $hn_drop $y 3 5

    # XDN, drawn as XRP is and contacted at the end nearest INN, in a VREF
    # well of its own above XRN
    set dummy_y -20.5
    feedback::diffusion 1 -0.04 10.84 $dummy_y
    feedback::contact 1 0.31 $dummy_y
    feedback::contact 1 10.69 $dummy_y
    feedback::gate 1 0.5 10.5 $dummy_y high first
    feedback::tie 1 11.65 $dummy_y
    feedback::rect nwell -1.04 [expr {$dummy_y - 1.0}] 12.8 [expr {$dummy_y + 1.0}]
    feedback::rect metal1 $inner [expr {$dummy_y + 0.51}] 0.81 [expr {$dummy_y + 0.77}]
    feedback::rect metal1 0.18 [expr {$dummy_y - 0.79}] 0.44 [expr {$dummy_y + 0.13}]
    feedback::rect metal1 0.18 [expr {$dummy_y - 0.79}] 11.80 [expr {$dummy_y - 0.63}]
    feedback::rect metal1 10.56 [expr {$dummy_y - 0.13}] 11.80 [expr {$dummy_y + 0.13}]
    feedback::rect metal1 11.50 [expr {$dummy_y - 0.79}] 11.80 [expr {$dummy_y + 0.13}]
    feedback::via m2contact 11.65 $dummy_y

    # VREF for XDN from the shield wire at the ring
    set feed -17.0
    feedback::wire metal2 0.4 20 -8 20 $feed
    feedback::wire metal2 0.4 11.65 $feed 20 $feed
    feedback::wire metal2 0.4 11.65 $feed 11.65 $dummy_y

    # AMP load, upper plates on AMP and lower plates on VSS
    set load_y -25.0
    foreach x {20 28 36} number {0 1 2} {
        layout::device XCA$number cap_cmim $x $load_y {w 5 l 5 ccov 40}
    }
    foreach x {20 28} {
        feedback::rect metal5 [expr {$x + 3.0}] [expr {$load_y - 1.0}] [expr {$x + 5.0}] [expr {$load_y + 1.0}]
    }
    feedback::rect metal6 20 [expr {$load_y - 0.82}] 36 [expr {$load_y + 0.82}]
    feedback::rect metal6 23.18 [expr {$load_y - 0.82}] 24.82 -19.68
    feedback::stack 24 -20.5 2 5
    feedback::via via5 24 -20.5

    # input limit and its substrate tie
    set limit_y -30.5
    feedback::rect hvndiffusion 26.66 [expr {$limit_y - 0.5}] 29.34 [expr {$limit_y + 0.5}]
    feedback::rect hvndcontact 26.73 [expr {$limit_y - 0.42}] 26.89 [expr {$limit_y + 0.42}]
    feedback::rect hvndcontact 29.11 [expr {$limit_y - 0.42}] 29.27 [expr {$limit_y + 0.42}]
    feedback::rect metal1 26.68 [expr {$limit_y - 0.47}] 26.94 [expr {$limit_y + 0.47}]
    feedback::rect metal1 29.06 [expr {$limit_y - 0.47}] 29.32 [expr {$limit_y + 0.47}]
    feedback::rect polysilicon 27.0 [expr {$limit_y - 0.68}] 29.0 [expr {$limit_y + 0.68}]
    feedback::rect polysilicon 27.0 [expr {$limit_y - 1.14}] 27.36 [expr {$limit_y - 0.68}]
    feedback::rect pcontact 27.1 [expr {$limit_y - 1.07}] 27.26 [expr {$limit_y - 0.91}]
    feedback::rect metal1 24 [expr {$limit_y - 1.12}] 27.31 [expr {$limit_y - 0.86}]
    feedback::via m2contact 24 [expr {$limit_y - 0.99}]
    feedback::wire metal3 0.4 20 $limit_y 26.81 $limit_y
    feedback::stack 26.81 $limit_y 1 3
    feedback::wire metal3 0.4 29.19 $limit_y 36 $limit_y
    feedback::stack 29.19 $limit_y 1 3
    set tie_y -33.15
    feedback::rect hvpsubstratepdiff 26.5 [expr {$tie_y - 0.15}] 29.5 [expr {$tie_y + 0.15}]
    feedback::rect hvpsubstratepcontact 26.6 [expr {$tie_y - 0.08}] 29.4 [expr {$tie_y + 0.08}]
    feedback::rect metal1 26.55 [expr {$tie_y - 0.13}] 29.45 [expr {$tie_y + 0.13}]

    # VSS from the load's lower plates past XML to the pin, and along the
    # lower edge to the hold resistance's gates
    feedback::rect metal5 27.6 [expr {$load_y - 3.5}] 28.4 [expr {$load_y - 2.5}]
    feedback::stack 28 [expr {$load_y - 3.3}] 2 5
    feedback::wire metal2 0.4 28 [expr {$load_y - 3.3}] 28 $bottom
    feedback::via m2contact 28 $tie_y
    feedback::wire metal1 0.26 $gate_x $tie_y 26.55 $tie_y
    feedback::via m2contact $gate_x $tie_y
    feedback::wire metal2 0.4 $gate_x $tie_y $gate_x [expr {$y - 0.7}]

    # READY round the outside of the ring, away from every INx shape, and up
    # to the switch gates from below
    set left -16.0
    set top 32.0
    set right [feedback::mirror_x $left]
    set ready_y [expr {$y - 4.5}]
    feedback::wire metal1 0.3 $left $bottom $left $top
    feedback::wire metal1 0.3 $left $top $right $top
    feedback::wire metal1 0.3 $right $top $right $ready_y
    foreach x [list $left $right] gate [list -7.32 [feedback::mirror_x -7.32]] {
        feedback::wire metal1 0.3 $x $ready_y $gate $ready_y
        feedback::wire metal1 0.3 $gate $ready_y $gate [expr {$y - 0.64}]
    }

    # pins along the lower edge
    foreach {name x} {INN 16 DETN 20 AMP 24 VSS 28 VREF 32 DETP 36 INP 40} {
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
