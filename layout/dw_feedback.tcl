source [file join [file dirname [info script]] common.tcl]

# unit capacitors on an 8 um pitch, core column c and row r centred at
# (8c, 8r); the P side is drawn as the N side turned by 180 degrees about
# the core centre (cx, cy)
namespace eval feedback {
    variable pitch 8.0
    variable cx 20.0
    variable cy 12.0
}

proc feedback::um {value} {
    return [format %.3f $value]
}

proc feedback::rect {layer x0 y0 x1 y1} {
    layout::rect $layer [um $x0] [um $y0] [um $x1] [um $y1]
}

# a rectangle and its turned image
proc feedback::twin {layer x0 y0 x1 y1} {
    variable cx
    variable cy
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {2*$cx - $x1}] [expr {2*$cy - $y1}] [expr {2*$cx - $x0}] [expr {2*$cy - $y0}]
}

proc feedback::twin_via {cut x y} {
    variable cx
    variable cy
    layout::via $cut [um $x] [um $y]
    layout::via $cut [um [expr {2*$cx - $x}]] [um [expr {2*$cy - $y}]]
}

# a rectangle and its mirror image about y = cy, for the device rows
proc feedback::mirror {layer x0 y0 x1 y1} {
    variable cy
    rect $layer $x0 $y0 $x1 $y1
    rect $layer $x0 [expr {2*$cy - $y1}] $x1 [expr {2*$cy - $y0}]
}

proc feedback::mirror_via {cut x y} {
    variable cy
    layout::via $cut [um $x] [um $y]
    layout::via $cut [um $x] [um [expr {2*$cy - $y}]]
}

# Metal1 at a contact that carries a via is too small for M1.d, and the gate
# contact is too close on the inner side, so it is widened towards the ring.
proc feedback::pad {x y side} {
    set outer [expr {$x + 0.25*$side}]
    foreach {inner half} {0.15 0.105 0.05 0.2} {
        set edge [expr {$x - $inner*$side}]
        rect metal1 [expr {min($edge, $outer)}] [expr {$y - $half}] [expr {max($edge, $outer)}] [expr {$y + $half}]
    }
}

if {[catch {
    layout::start dw_feedback
    set pitch $feedback::pitch

    # capacitor array, top row first
    set core {
        {FP N  D  P  P  N}
        {P  N  N  P  P  N}
        {P  N  N  P  P  N}
        {P  N  N  D  P  FN}
    }
    # The top plate contact is narrowed (ccov 40) to leave room for a
    # TopMetal1 strip in every column gap.
    set unit {w 5 l 5 ccov 40}
    set count [dict create N 0 P 0 D 0]
    set units {}
    foreach line [lreverse $core] row {0 1 2 3} {
        foreach kind $line column {0 1 2 3 4 5} {
            switch $kind {
                FN - FP {set name XC$kind}
                D {set name XDUM[dict get $count D]}
                default {set name XC$kind[dict get $count $kind]}
            }
            if {$kind in {N P D}} {dict incr count $kind}
            layout::device $name cap_cmim [expr {$column*$pitch}] [expr {$row*$pitch}] $unit
            lappend units $kind $column $row
        }
    }
    set ring {}
    for {set column -1} {$column <= 6} {incr column} {
        lappend ring $column -1 $column 4
    }
    for {set row 0} {$row <= 3} {incr row} {
        lappend ring -1 $row 6 $row
    }
    foreach {column row} $ring {
        layout::device XDUM[dict get $count D] cap_cmim [expr {$column*$pitch}] [expr {$row*$pitch}] $unit
        dict incr count D
    }

    # top plate tabs into the column gaps, gap centre by column
    set gaps {N {1 12 2 12 5 44} P {0 -4 3 28 4 28}}
    foreach {kind column row} $units {
        if {$kind ni {N P}} continue
        set x [expr {$column*$pitch}]
        set y [expr {$row*$pitch}]
        set gap [dict get $gaps $kind $column]
        feedback::rect metal6 [expr {min($x, $gap - 0.82)}] [expr {$y - 0.82}] [expr {max($x, $gap + 0.82)}] [expr {$y + 0.82}]
    }

    # bottom plates joined down each column
    set kinds {}
    foreach {kind column row} $units {
        dict set kinds $column,$row $kind
    }
    foreach {kind column row} $units {
        if {$kind ni {N P}} continue
        set next $column,[expr {$row + 1}]
        if {![dict exists $kinds $next] || [dict get $kinds $next] ne $kind} continue
        set x [expr {$column*$pitch}]
        set y [expr {($row + 0.5)*$pitch}]
        feedback::rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }

    # DETx strips and bus
    foreach gap {12 44} {
        feedback::twin metal6 [expr {$gap - 0.82}] -17.7 [expr {$gap + 0.82}] 24.82
    }
    feedback::twin metal6 11.18 -17.7 44.82 -16.0

    # INx leaves the array through gap 12 (28 on the P side) and runs under
    # DETx only there. Inside the array the column bridges join the bottom
    # plates instead, which keeps the DETx-INx wiring capacitance low.
    feedback::twin metal5 11.0 -0.5 13.0 0.5
    feedback::twin metal5 11.6 -10.8 12.4 0.5
    feedback::twin_via via4 12.0 -10.6
    feedback::twin metal4 11.8 -13.8 12.2 -10.6
    feedback::twin metal4 11.8 -13.8 36.8 -13.18

    # Cf top plates into the INx buses, with column 5 (0 on the P side)
    # joined to the same strip
    feedback::twin metal6 35.18 -0.82 40.0 0.82
    feedback::twin metal6 35.18 -14.2 36.82 6.12
    feedback::twin_via via5 36.0 5.3
    feedback::twin metal5 35.69 4.9 37.0 5.7
    feedback::twin_via via5 36.0 -13.49
    feedback::twin metal5 36.0 -13.8 36.8 -13.18
    feedback::twin_via via4 36.55 -13.49

    # VREF shield between XCFN's bottom plate (AMP) and the INN wiring beside
    # and above it. Its twin beside XCFP keeps the INx loads alike.
    feedback::twin metal5 35.6 3.7 43.1 4.3
    feedback::twin metal5 35.6 -5.5 36.4 4.3
    feedback::twin metal5 35.6 -5.5 37.0 -4.9

    # core dummies into the ring
    feedback::twin metal5 23.0 -5.0 25.0 -3.0
    feedback::twin metal6 23.08 -5.8 24.92 -2.2

    # ring dummy tops through TopVia1 into the Metal5 frame
    foreach {column row} $ring {
        set x [expr {$column*$pitch}]
        set y [expr {$row*$pitch}]
        if {$row == -1} {
            feedback::rect metal6 [expr {$x - 0.92}] [expr {$y - 4.9}] [expr {$x + 0.92}] [expr {$y - 2.2}]
            layout::via via5 [feedback::um $x] [feedback::um [expr {$y - 4.19}]]
        } elseif {$row == 4} {
            feedback::rect metal6 [expr {$x - 0.92}] [expr {$y + 2.2}] [expr {$x + 0.92}] [expr {$y + 4.9}]
            layout::via via5 [feedback::um $x] [feedback::um [expr {$y + 4.19}]]
        } elseif {$column == -1} {
            feedback::rect metal6 [expr {$x - 4.9}] [expr {$y - 0.82}] $x [expr {$y + 0.82}]
            layout::via via5 [feedback::um [expr {$x - 4.19}]] [feedback::um $y]
        } else {
            feedback::rect metal6 $x [expr {$y - 0.82}] [expr {$x + 4.9}] [expr {$y + 0.82}]
            layout::via via5 [feedback::um [expr {$x + 4.19}]] [feedback::um $y]
        }
    }

    # VREF frame
    feedback::rect metal5 -12.7 -12.7 52.7 -11.1
    feedback::rect metal5 -12.7 35.1 52.7 36.7
    feedback::rect metal5 -12.7 -12.7 -11.1 36.7
    feedback::rect metal5 51.1 -12.7 52.7 36.7

    # XCFP bottom plate into the ring
    feedback::rect metal5 -1.0 27.0 1.0 29.0

    # pseudo-resistors and hold switches
    # Each switch sits at the outer end of its row with its only gate contact
    # facing the block edge. Round the switches the two rows are mirror
    # images about y = cy but for the INx drops, and XRP's ring and well,
    # which are INP, are kept 8 um (the extraction halo) from XSP.
    set pmos {w 0.3}
    set switch {guard 0 l 2 viadrn 0 viasrc 0 viagate 0}
    set sx 40.7
    layout::device XRN sg13_hv_pmos 28.3 -20.0 [dict merge $pmos {guard 0 l 10 viadrn 0 viasrc 0 viagate 0}]
    layout::device XSN sg13_hv_pmos $sx -20.0 [dict merge $pmos $switch {topc 0 botc 1}]
    layout::device XSP sg13_hv_pmos $sx 44.0 [dict merge $pmos $switch {topc 1 botc 0}]
    layout::device XRP sg13_hv_pmos 25.2 44.0 [dict merge $pmos {guard 1 l 10 viadrn 100 viasrc 0 viagate 0}]

    # INx down from the buses to the rows
    # The P drop sits 0.8 um nearer its switch than the N drop. INP then
    # takes 0.6 aF more of READY's rising edge than INN, which offsets the
    # charge that the edge puts on AMP, mostly through XSN's gate over its
    # own well.
    foreach {x bus row} {34.0 -13.49 -20.0 34.8 37.49 44.0} {
        layout::via via3 $x $bus
        feedback::rect metal3 [expr {$x - 0.2}] [expr {min($bus, $row) - 0.2}] [expr {$x + 0.2}] [expr {max($bus, $row) + 0.2}]
        layout::via m3contact $x $row
        layout::via m2contact $x $row
    }
    feedback::rect metal4 28.2 37.18 35.0 37.8

    # INx bridges, thin and level with the contacts
    feedback::mirror metal1 33.36 -20.08 [expr {$sx - 1.06}] -19.92
    feedback::rect metal1 30.98 43.92 33.36 44.08
    feedback::rect metal1 30.0 43.525 30.98 44.475

    # switch wells tied to AMP and VREF
    feedback::mirror nwell [expr {$sx + 1.6}] -20.92 [expr {$sx + 2.8}] -19.08
    feedback::mirror hvnsubstratendiff [expr {$sx + 1.85}] -20.3 [expr {$sx + 2.15}] -19.7
    feedback::mirror hvnsubstratencontact [expr {$sx + 1.92}] -20.23 [expr {$sx + 2.08}] -19.77
    feedback::mirror metal1 [expr {$sx + 1.06}] -20.105 [expr {$sx + 1.9}] -19.895
    feedback::mirror metal1 [expr {$sx + 1.75}] -20.3 [expr {$sx + 2.7}] -19.7
    feedback::mirror_via m2contact [expr {$sx + 2.5}] -20.0
    feedback::mirror_via m3contact [expr {$sx + 2.5}] -19.5
    feedback::mirror metal2 [expr {$sx + 2.3}] -20.2 [expr {$sx + 2.7}] -19.3

    # N side: XRN's well is tied at its far end, and AMP returns below the
    # devices, so that INN meets AMP only inside the devices.
    feedback::rect nwell 21.83 -20.92 23.4 -19.08
    feedback::rect hvnsubstratendiff 22.45 -20.3 22.75 -19.7
    feedback::rect hvnsubstratencontact 22.52 -20.23 22.68 -19.77
    feedback::rect metal1 22.4 -20.475 23.5 -19.525
    feedback::rect metal1 22.4 -21.9 22.8 -19.525
    layout::via m2contact 22.6 -21.7
    feedback::rect metal2 22.4 -21.9 [expr {$sx + 2.7}] -21.5
    feedback::rect metal2 [expr {$sx + 2.3}] -21.9 [expr {$sx + 2.7}] -20.0

    # AMP from XCFN's bottom plate, down the side away from INN
    layout::via via4 42.5 -2.8
    feedback::rect metal4 42.3 -19.7 42.7 -2.8
    layout::via via3 42.5 -19.5
    feedback::rect metal3 42.3 -19.7 [expr {$sx + 2.7}] -19.3

    # P side: XRP on VREF at the left, on INP at the right
    feedback::pad 20.01 44.0 -1
    feedback::rect metal2 19.81 43.4 20.21 44.145
    layout::via m3contact 20.01 43.6
    feedback::rect metal3 19.81 35.6 20.21 43.8

    # VREF into the frame
    feedback::rect metal3 [expr {$sx + 2.3}] 35.6 [expr {$sx + 2.7}] 43.7
    foreach x [list 2.3 20.01 [expr {$sx + 2.5}]] {
        layout::via via4 $x 35.6
        layout::via via3 $x 36.2
        feedback::rect metal4 [expr {$x - 0.2}] 35.4 [expr {$x + 0.2}] 36.4
    }
    feedback::rect metal3 2.1 35.6 2.5 43.7
    layout::via m3contact 2.3 43.5

    # DETx down to Metal3
    feedback::mirror_via via5 14.0 -16.85
    feedback::mirror metal5 14.0 -17.05 14.8 -16.65
    feedback::mirror_via via4 14.6 -16.85
    feedback::mirror metal4 14.6 -17.05 15.4 -16.65
    feedback::mirror_via via3 15.2 -16.85
    feedback::mirror metal3 15.0 -22.0 15.4 -16.85
    feedback::mirror_via m3contact 15.2 -21.7

    # READY round the right side
    # READY's rising edge leaves its charge on INN and INP, so it is kept
    # 8 um from every INx shape except at the two switches, where the
    # charges cancel at AMP.
    feedback::mirror metal1 [expr {$sx - 0.15}] -22.5 [expr {$sx + 0.15}] -20.3
    feedback::mirror metal1 [expr {$sx - 0.15}] -22.5 55.15 -22.2
    feedback::rect metal1 54.85 -22.5 55.15 46.5

    # INN pin, left of XRN's well
    layout::via via3 20.5 -13.49
    feedback::rect metal3 20.3 -21.2 20.7 -13.29
    layout::via m3contact 20.5 -21.2

    # ports
    feedback::rect metal2 2.1 43.3 2.5 46.5
    layout::via m2contact 30.5 44.275
    feedback::rect metal2 30.35 44.075 30.65 46.5
    feedback::rect metal2 20.35 -22.5 20.65 -21.0
    feedback::mirror metal2 15.0 -22.5 15.4 -21.5
    feedback::rect metal2 37.5 -22.5 37.9 -21.5
    layout::pin DETN metal2 15.0 -22.5 15.4 -21.9
    layout::pin INN metal2 20.35 -22.5 20.65 -21.9
    layout::pin AMP metal2 37.5 -22.5 37.9 -21.9
    layout::pin READY metal1 54.85 -22.5 55.15 -21.9
    layout::pin DETP metal2 15.0 45.9 15.4 46.5
    layout::pin INP metal2 30.35 45.9 30.65 46.5
    layout::pin VREF metal2 2.1 45.9 2.5 46.5

    layout::finish dw_feedback
} error]} {
    layout::fail $error
}
