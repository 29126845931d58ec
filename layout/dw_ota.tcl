source [file join [file dirname [info script]] common.tcl]

# vertical wire, 0.3 um wide
proc column {layer x y0 y1} {
    layout::rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

if {[catch {
    layout::start dw_ota

    # device centres
    set pair_x 14.0;  set pair_y 18.3
    set load_x 14.0;  set load_y 8.8
    set tail_x 21.5;  set tail_y 25.1
    set rz_x 32.6;    set rz_y 7.6
    set m6_x 31.0;    set m6_y 18.2
    set m7_x 63.0;    set m7_y 12.0
    set mnb_x 56.3;   set mnb_y 2.0
    set cc_x 45.4;    set cc_y 7.6
    set ct_x 49.9;    set ct_y 29.5
    set cb_x 61.7;    set cb_y 31.25
    set right 68.1

    # matching patterns: input pair fingers from the left, load mirror rows
    # and the output mirror rows from the bottom
    set pair_pattern {D A A B B B B A A D}
    set load_pattern {D A B B A D}
    set m7_pattern {D A A A B D A D A D}
    set pair_units [layout::pattern_units $pair_pattern [expr {$pair_x - 10.71}] $pair_y 2.38 0]
    set load_units [layout::pattern_units $load_pattern $load_x [expr {$load_y - 2.5 * 1.66}] 0 1.66]
    set m7_units [layout::pattern_units $m7_pattern $m7_x [expr {$m7_y - 4.5 * 1.34}] 0 1.34]
    layout::check_centroid "input pair XM1 XM2" $pair_units
    layout::check_centroid "load mirror XM3 XM4" $load_units
    layout::check_centroid "output mirror XMPB XM7" $m7_units

    # unit widths are rounded to 10 nm because the generator centres each unit on
    # the 5 nm grid, so XM3 and XM4 come out at 1.48 um and XM1 and XM2 at 13.32 um

    # input pair in one diffusion (A is XM1, B is XM2)
    layout::device pair sg13_hv_pmos $pair_x $pair_y {w 3.33 l 2 nf 10 guard 1}
    # load mirror in rows (A is XM3, B is XM4)
    layout::device load sg13_hv_nmos $load_x $load_y {w 0.74 l 16 m 6 guard 1 viagate 0}
    # tail as 17 fingers of the 2 um BP unit in two rows; their rings have no
    # west contacts, so the gates leave on metal1
    set tail {w 2 l 4 guard 1 conn_gates 1 viagate 0 glc 0 full_metal 0 viasrc 0 viadrn 0}
    set upper_y [expr {$tail_y + 4.2}]
    layout::device tail_lower sg13_hv_pmos $tail_x $tail_y [dict merge $tail {nf 8}]
    layout::device tail_upper sg13_hv_pmos $tail_x $upper_y [dict merge $tail {nf 9}]
    layout::device m6 sg13_hv_nmos $m6_x $m6_y {w 0.62 l 2 guard 1}
    # output mirror rows: A is a finger of XM7, B is XMPB
    layout::device m7 sg13_hv_pmos $m7_x $m7_y [list w 0.4 l 4 m [llength $m7_pattern] guard 1]
    layout::device mnb sg13_hv_nmos $mnb_x $mnb_y {w 1 l 4 guard 1}
    # the snake option of the kit's generator draws a broken cell, so eight straight
    # segments are chained in series
    layout::device rz rhigh $rz_x $rz_y {w 0.5 l 14.08 nx 8 bar 0 guard 0 vias 0}
    layout::device cc cap_cmim $cc_x $cc_y {w 14.1 l 14.1}
    layout::device ct cap_cmim $ct_x $ct_y {w 11.5 l 11.5}
    layout::device cb cap_cmim $cb_x $cb_y {w 8 l 8}

    # rails
    layout::pin VSS metal1 0 -2.2 $right -1.2
    layout::pin VBAT metal2 0 33.45 $right 35.85

    # pair columns and fingers; odd columns are sources, even ones drains
    # of the fingers beside them, and a dummy's outer column is TAIL too
    set tail_cols {}
    set d1_cols {}
    set x_cols {}
    set count [llength $pair_pattern]
    for {set j 0} {$j <= $count} {incr j} {
        set col($j) [expr {$pair_x - 11.9 + 2.38 * $j}]
        layout::rect m3contact [expr {$col($j) - 0.1}] [expr {$pair_y - 1.3}] [expr {$col($j) + 0.1}] [expr {$pair_y + 1.3}]
        set kind [lindex $pair_pattern [expr {min($j, $count - 1)}]]
        if {$j % 2 || $kind eq "D"} {
            lappend tail_cols $j
        } elseif {$kind eq "A"} {
            lappend d1_cols $j
        } else {
            lappend x_cols $j
        }
    }
    foreach {name x y} $pair_units {
        lappend fingers $name $x
    }
    set pad_top [expr {$pair_y + 1.74}]
    set pad_bottom [expr {$pair_y - 1.74}]

    # pair source, dummies and well
    set tail_bus [expr {$pair_y + 3.4}]
    layout::rect metal3 1.5 $tail_bus [expr {$ct_x - 7.24}] [expr {$tail_bus + 0.6}]
    foreach j $tail_cols {
        column metal3 $col($j) [expr {$pair_y - 1.3}] [expr {$tail_bus + 0.6}]
    }
    set k 0
    foreach {name x} $fingers {
        if {$name eq "D"} {
            layout::via m3contact $x [expr {$pad_top + 0.145}]
            layout::rect metal3 [expr {$col($k) - 0.15}] $pad_top [expr {$col([expr {$k + 1}]) + 0.15}] [expr {$pad_top + 0.29}]
        }
        incr k
    }
    foreach {inner outer} [list $col(0) [expr {$pair_x - 12.49}] $col(10) [expr {$pair_x + 12.49}]] {
        layout::rect metal1 [expr {min($inner, $outer) - 0.15}] [expr {$pair_y - 1.0}] \
            [expr {max($inner, $outer) + 0.15}] [expr {$pair_y + 1.0}]
    }

    # pair gates
    set inn_bus [expr {$pair_y + 2.4}]
    set inp_bus [expr {$pair_y - 2.7}]
    foreach {name x} $fingers {
        switch $name {
            A {column metal2 $x $pad_top [expr {$inn_bus + 0.3}]; set inn_end $x}
            B {column metal2 $x $inp_bus $pad_bottom; set inp_end $x}
        }
    }
    layout::pin INN metal2 0 $inn_bus [expr {$inn_end + 0.3}] [expr {$inn_bus + 0.3}]
    layout::pin INP metal2 0 $inp_bus [expr {$inp_end + 0.3}] [expr {$inp_bus + 0.3}]

    # pair drains
    set x_join [expr {$pair_y - 3.9}]
    set d1_join [expr {$pair_y - 5.0}]
    foreach j $d1_cols {
        column metal3 $col($j) $d1_join [expr {$pair_y + 1.3}]
        layout::via m3contact $col($j) [expr {$d1_join + 0.2}]
    }
    foreach j $x_cols {
        column metal3 $col($j) $x_join [expr {$pair_y + 1.3}]
        layout::via m3contact $col($j) [expr {$x_join + 0.2}]
    }
    layout::rect metal2 [expr {$col([lindex $d1_cols 0]) - 0.15}] $d1_join [expr {$col([lindex $d1_cols end]) + 0.15}] [expr {$d1_join + 0.4}]

    # load rows, bottom to top
    set rows {}
    foreach {name x y} $load_units {
        lappend rows $name $y
    }
    set drain_x [expr {$load_x - 8.19}]
    set source_x [expr {$load_x + 8.19}]
    set half [expr {$load_y}]

    # load drains: A rows diode-connected, B rows to X, dummies to the ring
    set previous ""
    foreach {name y} $rows {
        if {$name eq $previous} {
            layout::rect metal2 [expr {$drain_x - 0.1}] [expr {$y - 1.66}] [expr {$drain_x + 0.1}] [expr {$y + 0.4}]
        } else {
            layout::rect metal2 [expr {$drain_x - 0.1}] [expr {$y - 0.4}] [expr {$drain_x + 0.1}] [expr {$y + 0.4}]
        }
        set previous $name
        switch $name {
            A {
                if {$y < $half} {
                    layout::rect metal1 [expr {$load_x - 8.34}] [expr {$y - 0.67}] [expr {$load_x - 7.9}] [expr {$y - 0.3}]
                } else {
                    layout::rect metal1 [expr {$load_x - 8.34}] [expr {$y + 0.3}] [expr {$load_x - 7.9}] [expr {$y + 0.67}]
                }
                lappend diode_rows $y
            }
            B {
                layout::rect m3contact [expr {$drain_x - 0.1}] [expr {$y - 0.2}] [expr {$drain_x + 0.1}] [expr {$y + 0.2}]
                lappend x_rows $y
            }
            D {
                layout::rect metal1 [expr {$load_x - 8.78}] [expr {$y - 0.3}] [expr {$load_x - 8.04}] [expr {$y + 0.3}]
            }
        }
    }
    column metal3 $drain_x [expr {[tcl::mathfunc::min {*}$x_rows] - 0.3}] [expr {$x_join + 0.4}]
    layout::via m3contact $drain_x [expr {$x_join + 0.2}]

    # load gates joined to the diodes
    set low [tcl::mathfunc::min {*}$diode_rows]
    set high [tcl::mathfunc::max {*}$diode_rows]
    layout::rect metal1 [expr {$load_x - 0.3}] [expr {$low - 0.67}] [expr {$load_x + 0.3}] [expr {$high + 0.67}]
    layout::via m2contact $load_x $high
    column metal2 $load_x $high [expr {$d1_join + 0.4}]

    # load sources
    set bottom_row [lindex $rows 1]
    set top_row [lindex $rows end]
    layout::rect metal1 [expr {$load_x - 4}] [expr {$load_y - 5.1}] [expr {$load_x + 4}] [expr {$bottom_row - 0.6}]
    layout::rect metal1 [expr {$load_x - 4}] [expr {$top_row + 0.6}] [expr {$load_x + 4}] [expr {$load_y + 5.1}]
    column metal2 $source_x -1.9 [expr {$top_row + 0.34}]
    layout::via m2contact $source_x -1.7
    layout::rect metal1 [expr {$load_x - 1}] -1.3 [expr {$load_x + 1}] [expr {$load_y - 5.1}]

    # tail drains down to TAIL on metal2 (lower row) and metal3 (upper row),
    # sources up to VBAT on metal3 (lower) and metal2 (upper)
    set lower_left [expr {$tail_x - 17.52}]
    set upper_left [expr {$tail_x - 19.71}]
    for {set j 0} {$j <= 8} {incr j} {
        set x [expr {$lower_left + 4.38 * $j}]
        if {$j % 2 == 0} {
            layout::via m2contact $x $tail_y
            column metal2 $x [expr {$tail_bus + 0.3}] $tail_y
            layout::via m3contact $x [expr {$tail_bus + 0.3}]
        } else {
            layout::stack $x $tail_y 1 3
            column metal3 $x $tail_y 33.8
            layout::via m3contact $x 33.8
            layout::rect metal1 [expr {$x - 0.2}] [expr {$tail_y + 1.5}] [expr {$x + 0.2}] [expr {$upper_y - 1.5}]
        }
    }
    for {set j 0} {$j <= 9} {incr j} {
        set x [expr {$upper_left + 4.38 * $j}]
        if {$j % 2 == 0} {
            layout::stack $x $upper_y 1 3
            column metal3 $x [expr {$tail_bus + 0.3}] $upper_y
        } else {
            layout::via m2contact $x $upper_y
            column metal2 $x $upper_y 33.6
            layout::rect metal1 [expr {$x - 0.2}] [expr {$upper_y + 1.5}] [expr {$x + 0.2}] [expr {$upper_y + 2.2}]
            layout::via m2contact $x [expr {$upper_y + 2.0}]
        }
    }

    # tail gates to BP
    foreach {y half_width} [list $tail_y 17.52 $upper_y 19.71] {
        layout::rect metal1 0.2 [expr {$y + 1.14}] [expr {$tail_x - $half_width + 0.2}] [expr {$y + 1.3}]
        layout::rect metal1 0.2 [expr {$y - 1.3}] [expr {$tail_x - $half_width + 0.2}] [expr {$y - 1.14}]
    }
    layout::pin BP metal1 0.2 [expr {$tail_y - 1.3}] 0.5 [expr {$upper_y + 1.3}]

    # TAIL to XCT
    set ct_via [expr {$ct_x - 7.39}]
    column metal3 $ct_via $tail_bus 25.2
    layout::stack $ct_via 25.0 3 5
    layout::via via5 $ct_via 25.0
    layout::rect metal6 [expr {$ct_via - 0.82}] 24.18 [expr {$ct_x - 4.7}] 25.82

    # substrate ties beside XRZ
    foreach x [list [expr {$rz_x - 4.76}] [expr {$rz_x + 4.76}]] {
        layout::rect psubstratepdiff [expr {$x - 0.15}] [expr {$rz_y - 8.07}] [expr {$x + 0.15}] [expr {$rz_y + 8.07}]
        layout::rect psubstratepcontact [expr {$x - 0.08}] [expr {$rz_y - 8.0}] [expr {$x + 0.08}] [expr {$rz_y + 8.0}]
        layout::rect metal1 [expr {$x - 0.08}] -1.3 [expr {$x + 0.08}] [expr {$rz_y + 8.05}]
    }
    layout::rect metal1 [expr {$rz_x - 4.84}] [expr {$rz_y + 8.0}] [expr {$rz_x + 4.84}] [expr {$rz_y + 8.3}]

    # XM6 ring to the XRZ ties
    layout::rect metal1 32.0 [expr {$rz_y + 8.0}] 32.3 [expr {$m6_y - 0.9}]

    # XCT to VSS through the XMNB ring
    set ct_vss 53.9
    layout::rect metal5 [expr {$ct_vss - 0.4}] 16.7 [expr {$ct_vss + 0.4}] [expr {$ct_y - 6.0}]
    layout::stack $ct_vss 17.0 1 5
    layout::rect metal1 [expr {$ct_vss - 0.2}] [expr {$mnb_y + 1.05}] [expr {$ct_vss + 0.2}] 17.2

    # X to XRZ and XM6
    layout::rect metal2 [expr {$drain_x - 0.15}] $x_join 30.6 [expr {$x_join + 0.4}]
    set r1_0 [expr {$rz_x - 3.43}]
    layout::rect metal1 [expr {$r1_0 - 0.23}] [expr {$x_join + 0.05}] [expr {$r1_0 + 0.23}] [expr {$rz_y + 7.4}]
    layout::via m2contact $r1_0 [expr {$x_join + 0.2}]
    layout::rect metal2 30.2 $x_join 30.6 [expr {$m6_y - 0.45}]

    # XRZ segments in series
    foreach {first edge} {1 top 3 top 5 top 0 bottom 2 bottom 4 bottom 6 bottom} {
        set x0 [expr {$rz_x - 3.43 + 0.98 * $first - 0.23}]
        set x1 [expr {$x0 + 0.98 + 0.46}]
        if {$edge eq "top"} {
            layout::rect metal1 $x0 [expr {$rz_y + 7.24}] $x1 [expr {$rz_y + 7.4}]
        } else {
            layout::rect metal1 $x0 [expr {$rz_y - 7.4}] $x1 [expr {$rz_y - 7.24}]
        }
    }

    # Z to XCC
    set r1_7 [expr {$rz_x + 3.43}]
    layout::rect metal1 [expr {$r1_7 - 0.23}] [expr {$rz_y + 7.24}] [expr {$r1_7 + 0.23}] [expr {$rz_y + 7.65}]
    layout::via m2contact $r1_7 [expr {$rz_y + 7.45}]
    layout::rect metal2 [expr {$r1_7 - 0.15}] [expr {$rz_y + 7.3}] [expr {$r1_7 + 0.15}] 16.6
    layout::rect metal2 [expr {$r1_7 - 0.15}] 16.2 40.2 16.6
    layout::stack 40.0 16.4 2 5
    layout::via via5 40.0 16.4
    layout::rect metal6 39.18 14.0 40.82 17.22

    # XM6 source and drain
    layout::rect metal2 [expr {$m6_x - 1.59}] [expr {$m6_y - 0.28}] [expr {$m6_x - 1.09}] [expr {$m6_y + 0.28}]
    layout::rect metal2 [expr {$m6_x + 1.09}] [expr {$m6_y - 0.28}] [expr {$m6_x + 1.59}] [expr {$m6_y + 0.28}]
    layout::rect metal1 [expr {$m6_x + 1.04}] [expr {$m6_y - 0.2}] [expr {$m6_x + 1.78}] [expr {$m6_y + 0.2}]
    layout::rect m3contact [expr {$m6_x - 1.29}] [expr {$m6_y - 0.1}] [expr {$m6_x - 1.09}] [expr {$m6_y + 0.1}]
    column metal3 [expr {$m6_x - 1.19}] [expr {$m6_y - 0.2}] 20.6
    layout::via via3 [expr {$m6_x - 1.19}] 20.3

    # output mirror rows: gates joined on metal3 down the middle, drains by
    # pattern, and each dummy wholly on VBAT
    # The generator's drain and source pads at w = 0.4 um are under the
    # minimum metal areas, so each is widened outwards.
    foreach {name x y} $m7_units {
        lappend m7_rows $name $y
    }
    set m7_drain [expr {$m7_x - 2.19}]
    set m7_source [expr {$m7_x + 2.19}]
    set bpo_x 56.5
    foreach {name y} $m7_rows {
        layout::rect metal1 [expr {$m7_x - 2.39}] [expr {$y - 0.13}] [expr {$m7_x - 2.04}] [expr {$y + 0.13}]
        layout::rect metal1 [expr {$m7_x + 2.04}] [expr {$y - 0.13}] [expr {$m7_x + 2.39}] [expr {$y + 0.13}]
        layout::rect metal2 [expr {$m7_x - 2.6}] [expr {$y - 0.17}] [expr {$m7_x - 2.09}] [expr {$y + 0.17}]
        layout::rect metal2 [expr {$m7_x + 2.09}] [expr {$y - 0.17}] [expr {$m7_x + 2.6}] [expr {$y + 0.17}]
        switch $name {
            A {
                layout::rect m3contact [expr {$m7_drain - 0.1}] [expr {$y - 0.17}] [expr {$m7_drain + 0.1}] [expr {$y + 0.17}]
                lappend amp_rows $y
            }
            B {
                layout::rect metal2 [expr {$bpo_x - 0.15}] [expr {$y - 0.17}] [expr {$m7_x - 2.09}] [expr {$y + 0.565}]
                layout::rect metal2 [expr {$m7_x - 2.6}] [expr {$y + 0.275}] [expr {$m7_x + 0.2}] [expr {$y + 0.565}]
                layout::via m3contact $bpo_x $y
            }
            D {
                layout::rect metal1 [expr {$m7_x - 2.78}] [expr {$y - 0.13}] [expr {$m7_x - 2.04}] [expr {$y + 0.13}]
                layout::rect metal1 [expr {$m7_x + 1.7}] [expr {$y - 0.525}] [expr {$m7_x + 2.39}] [expr {$y + 0.525}]
            }
        }
        if {$name ne "D"} {
            layout::rect m3contact [expr {$m7_x - 0.2}] [expr {$y + 0.315}] [expr {$m7_x + 0.2}] [expr {$y + 0.525}]
            lappend gate_rows [expr {$y + 0.42}]
        }
    }
    column metal3 $m7_x [expr {[tcl::mathfunc::min {*}$gate_rows] - 0.105}] [expr {[tcl::mathfunc::max {*}$gate_rows] + 0.105}]
    set first [lindex $m7_rows 1]
    layout::rect metal2 [expr {$m7_x + 2.3}] [expr {$first - 0.17}] [expr {$m7_x + 2.6}] 33.6
    layout::rect metal1 [expr {$m7_x + 2.04}] [expr {$first - 0.13}] [expr {$m7_x + 2.78}] [expr {$first + 0.13}]

    # AMP on metal4
    layout::rect metal4 [expr {$m6_x - 1.4}] 20.0 [expr {$right - 0.2}] 20.6
    layout::rect metal5 50.0 [expr {$cc_y + 7.4}] 51.0 20.6
    layout::via via4 50.5 20.3
    column metal3 $m7_drain [expr {[tcl::mathfunc::min {*}$amp_rows] - 0.2}] 20.5
    layout::via via3 $m7_drain 20.3
    layout::stack [expr {$right - 0.5}] 20.3 2 4
    layout::pin AMP metal2 [expr {$right - 0.8}] 20.1 $right 20.5

    # BPO from XMNB up to XCB's lower plate
    set mnb_drain [expr {$mnb_x - 2.19}]
    layout::via m3contact $mnb_drain $mnb_y
    layout::rect metal3 [expr {$mnb_drain - 0.15}] [expr {$mnb_y - 0.15}] [expr {$bpo_x + 0.15}] [expr {$mnb_y + 0.15}]
    column metal3 $bpo_x $mnb_y 27.15
    layout::rect metal3 [expr {$bpo_x - 0.15}] 26.85 [expr {$cb_x - 4.0}] 27.15
    layout::stack [expr {$cb_x - 4.0}] 27.0 3 5

    # XCB to VBAT
    set cb_via [expr {$cb_x + 5.51}]
    layout::via via5 $cb_via $cb_y
    layout::rect metal6 [expr {$cb_x + 3.2}] [expr {$cb_y - 0.82}] $cb_via [expr {$cb_y + 0.82}]
    layout::stack $cb_via $cb_y 2 5
    column metal2 $cb_via $cb_y 33.6

    # XMNB source and gate
    layout::rect metal1 [expr {$mnb_x + 2.04}] [expr {$mnb_y - 0.3}] [expr {$mnb_x + 2.78}] [expr {$mnb_y + 0.3}]
    layout::rect metal1 [expr {$mnb_x - 0.14}] -1.3 [expr {$mnb_x + 0.14}] [expr {$mnb_y - 1.05}]
    column metal2 $mnb_x [expr {$mnb_y + 0.7}] 3.9
    layout::pin BN metal2 $mnb_x 3.5 $right 3.9

    layout::finish dw_ota
} error]} {
    layout::fail $error
}
