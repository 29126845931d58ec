source [file join [file dirname [info script]] common.tcl]

# a rectangle and its mirror image about the axis of the two arms
proc pair {layer x0 y0 x1 y1} {
    layout::rect $layer $x0 $y0 $x1 $y1
    layout::rect $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
}

proc square {layer x y half} {
    layout::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# TopVia1 from a TopMetal1 strap down to metal$low
proc topvia {x y low} {
    square metal5 $x $y 0.31
    square via5 $x $y 0.31
    layout::stack $x $y $low 5
}

# a pair of stacks at the same height on both sides of the axis
proc stacks {x y low high} {
    layout::stack $x $y $low $high
    layout::stack [expr {-$x}] $y $low $high
}

# a row of nMOS units from a pattern, names taken in turn by kind; dummies
# carry no gate via
proc row {names units parameters} {
    foreach {kind x y} $units {
        set name [lindex [dict get $names $kind] 0]
        dict set names $kind [lrange [dict get $names $kind] 1 end]
        if {$kind eq "D"} {
            layout::device $name sg13_hv_nmos $x $y [dict merge $parameters {viagate 0}]
        } else {
            layout::device $name sg13_hv_nmos $x $y $parameters
        }
    }
}

if {[catch {
    layout::start dw_detector

    # device parameters
    set arm {w 4 l 1 nf 1 guard 0 botc 0 viasrc 0 viadrn 0}
    set sink {w 1 l 4 nf 1 guard 0 botc 0 viasrc 0 viadrn 0}
    set diode {w 2 l 1 nf 2 guard 0 botc 0 viasrc 0 viadrn 0}
    set strip {w 0.5 l 10.67 bar 0 guard 0 vias 0}
    set pitch 0.84

    # matching: A is the signal arm, B the replica, D a dummy
    set arm_units [layout::pattern_units {D A B B A D} -5.5 5.2 2.2 0]
    set sink_units [layout::pattern_units {D A B B A D} -13 -1.2 5.2 0]
    set cap_units {A -8.2 17.7 B 8.2 17.7}
    set strip_units {}
    for {set index 1} {$index <= 9} {incr index} {
        set x [expr {($index - 0.5) * $pitch}]
        lappend strip_units A -$x 32.5 B $x 32.5
    }
    layout::check_centroid "arms XMS XMR" $arm_units
    layout::check_centroid "sinks XIS XIR" $sink_units
    layout::check_mirror "coupling capacitors XCS XCR" $cap_units 0
    layout::check_mirror "gate resistors XRS XRR" $strip_units 0

    # arm row
    row {A {XMS1 XMS2} B {XMR1 XMR2} D {XDM1 XDM2}} $arm_units $arm

    # current sinks, and the bias mirror beside them
    row {A {XIS XIS2} B {XIR XIR2} D {XDI1 XDI2}} $sink_units $sink
    layout::device XMB0 sg13_hv_nmos 18.2 -1.2 $sink

    # capacitors; both gates are on the upper plates
    foreach {kind x y} $cap_units {
        layout::device [dict get {A XCS B XCR} $kind] cap_cmim $x $y {w 14 l 14}
    }
    layout::device XDC1 cap_cmim -19.1 17.7 {w 3 l 14}
    layout::device XDC2 cap_cmim 19.1 17.7 {w 3 l 14}
    layout::device XCG cap_cmim 26.84 17.7 {w 10 l 10}

    # gate resistors, nine strips each in series, a dummy strip outside
    # the strips sit close enough for their EXTBlock to merge (EXTB.b)
    set index 0
    foreach {kind x y} $strip_units {
        incr index
        layout::device X[expr {$kind eq "A" ? "RS" : "RR"}][expr {($index + 1) / 2}] rhigh $x $y $strip
    }
    layout::device XDR1 rhigh [expr {-9.5 * $pitch}] 32.5 $strip
    layout::device XDR2 rhigh [expr {9.5 * $pitch}] 32.5 $strip

    # gate bias
    layout::device XMP0 sg13_hv_pmos 29.0 27.0 {w 2 l 4 nf 1 guard 1}
    layout::device XMP1 sg13_hv_pmos 29.0 31.72 {w 2 l 4 nf 1 guard 1}
    layout::device XMD1 sg13_hv_nmos 23.0 26.5 $diode
    layout::device XMD2 sg13_hv_nmos 23.0 29.7 $diode

    # substrate ties: name x0 y0 x1 y1
    set ties {
        sinks      -15.5 -2.75 20.8  -2.35
        arm_left    -7.5  3.1  -7.1   8.8
        arm_right    7.1  3.1   7.5   8.8
        bank_left   -9.2 26.6  -8.8  38.1
        bank_right   8.8 26.6   9.2  38.1
        bias        20.5 24.5  20.9  31.0
    }
    foreach {name x0 y0 x1 y1} $ties {
        layout::rect psubstratepdiff $x0 $y0 $x1 $y1
        layout::rect metal1 $x0 $y0 $x1 $y1
        layout::rect psubstratepcontact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    }

    # VSS rails
    layout::rect metal1 -21.2 -2.75 20.8 -2.35
    pair metal1 4.66 -2.75 5.74 -1.0
    pair metal1 4.92 -1.0 5.48 2.8
    pair metal1 5.0 2.5 7.5 2.8
    pair metal1 7.1 2.5 7.5 9.34
    pair metal1 7.1 9.04 19.3 9.34
    pair metal1 8.8 9.04 9.2 38.1
    layout::rect metal1 8.8 25.05 24.51 25.29
    layout::rect metal1 20.5 24.5 20.9 31.0

    # dummies shorted to VSS
    pair metal1 10.68 -1.0 15.32 -0.495
    pair metal1 15.06 -2.75 15.32 -1.2
    pair metal1 4.68 7.035 6.32 7.405
    pair metal1 6.06 2.5 6.32 3.6
    pair metal1 7.75 26.805 9.2 26.965
    pair metal1 7.75 38.035 9.2 38.195
    foreach x {-19.1 19.1} {
        layout::rect metal6 [expr {$x - 0.82}] 8.56 [expr {$x + 0.82}] 11.2
        layout::rect metal5 [expr {$x - 0.31}] 8.88 [expr {$x + 0.31}] 10.1
        topvia $x 9.19 1
    }
    layout::rect metal5 12.69 8.88 13.31 10.1
    layout::stack 13.0 9.19 1 5
    layout::rect metal5 21.0 12.1 21.5 23.3

    # bias mirror source
    layout::rect metal1 20.26 -2.75 20.52 -1.2

    # sink and arm outputs
    layout::rect metal1 -0.54 -1.6 0.54 -1.0
    layout::rect metal1 -0.28 -1.0 0.28 3.6
    layout::rect metal1 -0.54 3.175 0.54 3.6
    layout::stack 0 1.16 1 2
    pair metal1 10.0 -1.6 10.4 0.78
    pair metal1 3.86 0.38 4.12 3.6
    stacks 10.2 0.58 1 2
    stacks 3.99 0.58 1 2
    pair metal1 1.66 2.16 2.74 3.6
    stacks 2.2 2.36 1 2

    # bars between the rows, from the bottom: BN, VSS, DETP, DETN, VSS and
    # VBAT; DETN runs as far as DETP so that both see the same wiring
    layout::rect metal2 -21.2 -0.72 20.09 -0.43
    layout::rect metal2 -21.2 -0.15 11.0 0.15
    layout::rect metal2 -21.2 0.43 10.4 0.73
    layout::rect metal2 -21.2 1.01 10.4 1.31
    layout::rect metal2 -21.2 1.59 11.0 1.89
    layout::rect metal2 -2.4 2.21 32.35 2.51
    stacks 5.2 0 1 2
    stacks 5.2 1.74 1 2

    # arm gates: GR on metal1 across the inner pair, GS on metal2 over it,
    # both up to the upper plates
    layout::rect metal1 -1.54 7.22 1.54 7.43
    layout::rect metal1 -0.13 7.3 0.13 9.34
    layout::rect metal1 -0.13 9.04 3.5 9.34
    pair metal2 3.1 7.3 3.5 8.3
    layout::rect metal2 -3.5 8.0 3.5 8.3
    layout::rect metal2 -3.5 8.0 -3.1 9.39
    pair metal6 2.48 8.56 4.12 11.2
    topvia -3.3 9.19 1
    topvia 3.3 9.19 1

    # gate resistors: GS and GR from the plates, VG along the top
    pair metal6 2.48 24.2 4.12 26.84
    topvia -3.3 26.21 1
    topvia 3.3 26.21 1
    pair metal1 0.29 26.06 3.5 26.36
    pair metal1 0.29 26.06 0.55 26.965
    for {set index 1} {$index < 9} {incr index} {
        set y [expr {$index % 2 ? 38.035 : 26.805}]
        pair metal1 [expr {($index - 0.5) * $pitch - 0.23}] $y [expr {($index + 0.5) * $pitch + 0.23}] [expr {$y + 0.16}]
    }
    pair metal1 7.01 38.1 7.27 39.1
    layout::rect metal1 -7.27 38.8 23.06 39.1
    layout::stack 22.86 38.95 1 3

    # RF input on XCS's lower plate
    layout::rect metal5 -14.49 25.3 -13.87 26.52
    layout::stack -14.18 26.21 2 5
    layout::rect metal2 -21.2 26.06 -14.18 26.36

    # bias mirror drain NF up to the pMOS pair
    layout::rect metal1 15.6 -1.725 16.0 1.1
    layout::stack 15.8 0.9 1 3
    layout::rect metal3 15.65 0.9 15.95 27.0
    layout::stack 15.8 27.0 2 3
    layout::rect metal2 15.8 26.85 26.91 27.15
    layout::rect metal2 26.71 25.635 27.5 26.1
    layout::rect metal2 28.8 28.3 29.2 30.4

    # pMOS sources and n-well rings to VBAT
    foreach y {27.0 31.72} {
        layout::rect metal2 31.09 [expr {$y - 0.15}] 32.35 [expr {$y + 0.15}]
        layout::rect metal1 31.62 [expr {$y - 0.15}] 32.0 [expr {$y + 0.15}]
        square m2contact 31.85 $y 0.1
    }
    layout::rect metal2 32.05 2.21 32.35 31.87

    # diode stack: drain and gates joined on top, sources below
    foreach y {26.5 29.7} {
        layout::rect metal1 21.87 [expr {$y + 1.02}] 24.13 [expr {$y + 1.23}]
        layout::rect metal1 22.87 [expr {$y + 0.8}] 23.13 [expr {$y + 1.05}]
        layout::rect metal1 21.49 [expr {$y - 1.45}] 24.51 [expr {$y - 1.21}]
        layout::rect metal1 21.49 [expr {$y - 1.45}] 21.75 [expr {$y - 0.9}]
        layout::rect metal1 24.25 [expr {$y - 1.45}] 24.51 [expr {$y - 0.9}]
    }
    layout::rect metal1 22.7 27.73 23.3 28.49

    # VG down the bias column
    layout::rect metal6 22.04 22.3 23.68 24.84
    topvia 22.86 24.21 3
    layout::rect metal3 22.71 24.21 23.01 38.95
    layout::stack 22.31 30.825 2 3
    layout::rect metal3 22.11 30.625 23.01 31.025
    layout::rect metal2 22.66 31.57 26.91 31.87
    layout::stack 22.86 31.72 2 3

    # pins
    layout::pin VSS metal1 -21.2 -2.75 -20.6 -2.35
    layout::pin BN metal2 -21.2 -0.72 -20.6 -0.43
    layout::pin DETP metal2 -21.2 0.43 -20.6 0.73
    layout::pin DETN metal2 -21.2 1.01 -20.6 1.31
    layout::pin RFIN metal2 -21.2 26.06 -20.6 26.36
    layout::pin VBAT metal2 32.05 2.21 32.35 2.81

    layout::finish dw_detector
} error]} {
    layout::fail $error
}
