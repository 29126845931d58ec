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
    set tail_x 14.0;  set tail_y 28.81
    set rz_x 32.6;    set rz_y 7.6
    set m6_x 31.0;    set m6_y 18.2
    set m7_x 46.6;    set m7_y 23.6
    set mpb_x 54.2;   set mpb_y 23.6
    set mnb_x 56.3;   set mnb_y 2.0
    set cc_x 45.4;    set cc_y 7.6
    set ct_x 36.2;    set ct_y 29.5
    set cb_x 47.8;    set cb_y 31.25

    # unit widths are rounded to 10 nm because the generator centres each unit on
    # the 5 nm grid, so XM3 and XM4 come out at 1.48 um and XM1 and XM2 at 13.32 um

    # input pair in one diffusion, fingers D A A B B B B A A D (dummy, XM1, XM2)
    layout::device pair sg13_hv_pmos $pair_x $pair_y {w 3.33 l 2 nf 10 guard 1}
    # load mirror in rows D A B B A D from the bottom (dummy, XM3, XM4)
    layout::device load sg13_hv_nmos $load_x $load_y {w 0.74 l 16 m 6 guard 1 viagate 0}
    # the tail's ring has no west contacts, so its gate leaves on metal1
    layout::device tail sg13_hv_pmos $tail_x $tail_y {w 8.5 l 4 nf 4 guard 1 conn_gates 1 viagate 0 glc 0 full_metal 0}
    layout::device m6 sg13_hv_nmos $m6_x $m6_y {w 0.62 l 2 guard 1}
    layout::device m7 sg13_hv_pmos $m7_x $m7_y {w 2 l 4 guard 1}
    layout::device mpb sg13_hv_pmos $mpb_x $mpb_y {w 0.4 l 4 guard 1}
    layout::device mnb sg13_hv_nmos $mnb_x $mnb_y {w 1 l 4 guard 1}
    # the snake option of the kit's generator draws a broken cell, so eight straight
    # segments are chained in series
    layout::device rz rhigh $rz_x $rz_y {w 0.5 l 14.08 nx 8 bar 0 guard 0 vias 0}
    layout::device cc cap_cmim $cc_x $cc_y {w 14.1 l 14.1}
    layout::device ct cap_cmim $ct_x $ct_y {w 11.5 l 11.5}
    layout::device cb cap_cmim $cb_x $cb_y {w 8 l 8}

    # rails
    layout::pin VSS metal1 0 -2.2 59.6 -1.2
    layout::pin VBAT metal2 0 33.45 59.6 35.85

    # pair columns and fingers
    set tail_cols {0 1 3 5 7 9 10}
    set d1_cols {2 8}
    set x_cols {4 6}
    foreach j {0 1 2 3 4 5 6 7 8 9 10} {
        set col($j) [expr {$pair_x - 11.9 + 2.38 * $j}]
        layout::rect m3contact [expr {$col($j) - 0.1}] [expr {$pair_y - 1.3}] [expr {$col($j) + 0.1}] [expr {$pair_y + 1.3}]
    }
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        set finger($k) [expr {$pair_x - 10.71 + 2.38 * $k}]
    }
    set pad_top [expr {$pair_y + 1.74}]
    set pad_bottom [expr {$pair_y - 1.74}]

    # pair source, dummies and well
    set tail_bus [expr {$pair_y + 3.4}]
    layout::rect metal3 [expr {$col(0) - 0.15}] $tail_bus 28.96 [expr {$tail_bus + 0.6}]
    foreach j $tail_cols {
        column metal3 $col($j) [expr {$pair_y - 1.3}] [expr {$tail_bus + 0.6}]
    }
    foreach {k left right} {0 0 1 9 9 10} {
        layout::via m3contact $finger($k) [expr {$pad_top + 0.145}]
        layout::rect metal3 [expr {$col($left) - 0.15}] $pad_top [expr {$col($right) + 0.15}] [expr {$pad_top + 0.29}]
    }
    foreach {inner outer} [list $col(0) [expr {$pair_x - 12.49}] $col(10) [expr {$pair_x + 12.49}]] {
        layout::rect metal1 [expr {min($inner, $outer) - 0.15}] [expr {$pair_y - 1.0}] \
            [expr {max($inner, $outer) + 0.15}] [expr {$pair_y + 1.0}]
    }

    # pair gates
    set inn_bus [expr {$pair_y + 2.4}]
    set inp_bus [expr {$pair_y - 2.7}]
    foreach k {1 2 7 8} {
        column metal2 $finger($k) $pad_top [expr {$inn_bus + 0.3}]
    }
    foreach k {3 4 5 6} {
        column metal2 $finger($k) $inp_bus $pad_bottom
    }
    layout::pin INN metal2 0 $inn_bus [expr {$finger(8) + 0.3}] [expr {$inn_bus + 0.3}]
    layout::pin INP metal2 0 $inp_bus [expr {$finger(6) + 0.3}] [expr {$inp_bus + 0.3}]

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
    layout::rect metal2 [expr {$col(2) - 0.15}] $d1_join [expr {$col(8) + 0.15}] [expr {$d1_join + 0.4}]

    # load rows, bottom to top
    for {set r 0} {$r < 6} {incr r} {
        set row($r) [expr {$load_y + ($r - 2.5) * 1.66}]
    }
    set drain_x [expr {$load_x - 8.19}]
    set source_x [expr {$load_x + 8.19}]

    # load gates and diode
    layout::rect metal1 [expr {$load_x - 8.34}] [expr {$row(1) - 0.67}] [expr {$load_x - 7.9}] [expr {$row(1) - 0.3}]
    layout::rect metal1 [expr {$load_x - 8.34}] [expr {$row(4) + 0.3}] [expr {$load_x - 7.9}] [expr {$row(4) + 0.67}]
    layout::rect metal1 [expr {$load_x - 0.3}] [expr {$row(1) - 0.67}] [expr {$load_x + 0.3}] [expr {$row(4) + 0.67}]
    layout::via m2contact $load_x $row(4)
    column metal2 $load_x $row(4) [expr {$d1_join + 0.4}]

    # load drains
    foreach {bottom top} {0 0 1 1 2 3 4 4 5 5} {
        layout::rect metal2 [expr {$drain_x - 0.1}] [expr {$row($bottom) - 0.4}] [expr {$drain_x + 0.1}] [expr {$row($top) + 0.4}]
    }
    foreach r {2 3} {
        layout::rect m3contact [expr {$drain_x - 0.1}] [expr {$row($r) - 0.2}] [expr {$drain_x + 0.1}] [expr {$row($r) + 0.2}]
    }
    column metal3 $drain_x [expr {$row(2) - 0.3}] [expr {$x_join + 0.4}]
    layout::via m3contact $drain_x [expr {$x_join + 0.2}]

    # load dummies and sources
    foreach r {0 5} {
        layout::rect metal1 [expr {$load_x - 8.78}] [expr {$row($r) - 0.3}] [expr {$load_x - 8.04}] [expr {$row($r) + 0.3}]
    }
    layout::rect metal1 [expr {$load_x - 4}] [expr {$load_y - 5.1}] [expr {$load_x + 4}] [expr {$row(0) - 0.6}]
    layout::rect metal1 [expr {$load_x - 4}] [expr {$row(5) + 0.6}] [expr {$load_x + 4}] [expr {$load_y + 5.1}]
    column metal2 $source_x -1.9 [expr {$row(5) + 0.34}]
    layout::via m2contact $source_x -1.7
    layout::rect metal1 [expr {$load_x - 1}] -1.3 [expr {$load_x + 1}] [expr {$load_y - 5.1}]

    # tail drains, sources, well and gate
    foreach j {0 1 2 3 4} {
        set x [expr {$tail_x - 8.76 + 4.38 * $j}]
        if {$j % 2 == 0} {
            column metal2 $x $tail_bus [expr {$tail_y - 4.1}]
            layout::rect m3contact [expr {$x - 0.1}] [expr {$tail_bus + 0.2}] [expr {$x + 0.1}] [expr {$tail_bus + 0.4}]
        } else {
            column metal2 $x [expr {$tail_y + 4.1}] 33.6
        }
    }
    layout::rect metal1 [expr {$tail_x - 9.01}] [expr {$tail_y + 4.76}] [expr {$tail_x + 9.01}] [expr {$tail_y + 5.05}]
    foreach dx {-7 -2 2 7} {
        layout::rect m2contact [expr {$tail_x + $dx - 0.1}] [expr {$tail_y + 4.81}] [expr {$tail_x + $dx + 0.1}] [expr {$tail_y + 5.01}]
    }
    layout::pin BP metal1 0 [expr {$tail_y + 4.39}] [expr {$tail_x - 8.5}] [expr {$tail_y + 4.55}]

    # TAIL to XCT
    column metal3 28.81 $tail_bus 25.2
    layout::stack 28.81 25.0 3 5
    layout::via via5 28.81 25.0
    layout::rect metal6 27.99 24.18 31.5 25.82

    # substrate ties beside XRZ
    foreach x [list [expr {$rz_x - 4.76}] [expr {$rz_x + 4.76}]] {
        layout::rect psubstratepdiff [expr {$x - 0.15}] [expr {$rz_y - 8.07}] [expr {$x + 0.15}] [expr {$rz_y + 8.07}]
        layout::rect psubstratepcontact [expr {$x - 0.08}] [expr {$rz_y - 8.0}] [expr {$x + 0.08}] [expr {$rz_y + 8.0}]
        layout::rect metal1 [expr {$x - 0.08}] -1.3 [expr {$x + 0.08}] [expr {$rz_y + 8.05}]
    }
    layout::rect metal1 [expr {$rz_x - 4.84}] [expr {$rz_y + 8.0}] [expr {$rz_x + 4.84}] [expr {$rz_y + 8.3}]

    # XCT to VSS through the XM6 ring and the XRZ ties
    layout::rect metal5 31.6 21.0 32.4 [expr {$ct_y - 6.2}]
    layout::stack 32.0 21.3 1 5
    layout::rect metal1 31.86 [expr {$m6_y + 0.9}] 32.14 21.5
    layout::rect metal1 32.0 [expr {$rz_y + 8.0}] 32.3 [expr {$m6_y - 0.9}]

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

    # AMP on metal4
    layout::rect metal4 [expr {$m6_x - 1.4}] 20.0 59.0 20.6
    layout::rect metal5 50.0 [expr {$cc_y + 7.4}] 51.0 20.6
    layout::via via4 50.5 20.3
    set m7_drain [expr {$m7_x - 2.19}]
    layout::rect m3contact [expr {$m7_drain - 0.1}] [expr {$m7_y - 0.1}] [expr {$m7_drain + 0.1}] [expr {$m7_y + 0.1}]
    column metal3 $m7_drain 20.0 [expr {$m7_y + 0.2}]
    layout::via via3 $m7_drain 20.3
    layout::stack 58.6 20.3 2 4
    layout::pin AMP metal2 58.4 20.1 59.6 20.5

    # XM7 and XMPB sources and wells
    layout::rect metal1 [expr {$m7_x + 2.04}] [expr {$m7_y - 0.5}] [expr {$m7_x + 2.78}] [expr {$m7_y + 0.5}]
    layout::rect metal1 [expr {$mpb_x + 2.04}] [expr {$mpb_y - 0.125}] [expr {$mpb_x + 2.78}] [expr {$mpb_y + 0.125}]
    layout::rect metal1 [expr {$m7_x + 2.62}] [expr {$mpb_y - 0.3}] [expr {$mpb_x - 2.62}] [expr {$mpb_y + 0.3}]
    layout::rect metal1 [expr {$m7_x + 2.4}] [expr {$m7_y + 1.5}] [expr {$m7_x + 2.8}] 34.0
    layout::via m2contact [expr {$m7_x + 2.6}] 33.8
    layout::rect nwell [expr {$m7_x + 3.4}] [expr {$mpb_y - 1.5}] [expr {$mpb_x - 3.4}] [expr {$mpb_y + 1.5}]

    # BPO
    set bpo_x 53.3
    layout::rect metal2 [expr {$mpb_x - 2.29}] [expr {$mpb_y - 0.545}] [expr {$mpb_x - 1.8}] [expr {$mpb_y - 0.21}]
    layout::rect metal1 [expr {$mpb_x - 2.34}] [expr {$mpb_y - 0.16}] [expr {$mpb_x - 2.04}] [expr {$mpb_y + 0.16}]
    layout::rect metal2 [expr {$mpb_x + 2.09}] [expr {$mpb_y - 0.17}] [expr {$mpb_x + 2.59}] [expr {$mpb_y + 0.17}]
    layout::rect metal2 [expr {$mpb_x - 2.29}] [expr {$mpb_y - 0.545}] [expr {$mpb_x - 2.09}] [expr {$mpb_y + 0.17}]
    layout::via m3contact [expr {$m7_x + 1.0}] [expr {$m7_y + 1.22}]
    layout::rect metal3 [expr {$m7_x + 0.8}] [expr {$m7_y + 1.07}] [expr {$bpo_x + 0.15}] [expr {$m7_y + 1.37}]
    layout::via m3contact $bpo_x [expr {$mpb_y + 0.42}]
    column metal3 $bpo_x [expr {$mnb_y - 0.15}] 26.4
    layout::rect metal5 51.6 25.9 52.4 [expr {$cb_y - 4.4}]
    layout::stack 52.0 26.2 3 5
    layout::rect metal3 51.8 26.0 [expr {$bpo_x + 0.15}] 26.4
    set mnb_drain [expr {$mnb_x - 2.19}]
    layout::rect m3contact [expr {$mnb_drain - 0.1}] [expr {$mnb_y - 0.1}] [expr {$mnb_drain + 0.1}] [expr {$mnb_y + 0.1}]
    layout::rect metal3 [expr {$bpo_x - 0.15}] [expr {$mnb_y - 0.15}] [expr {$mnb_drain + 0.15}] [expr {$mnb_y + 0.15}]

    # XCB to VBAT
    layout::via via5 53.31 $cb_y
    layout::rect metal6 51.0 [expr {$cb_y - 0.82}] 53.31 [expr {$cb_y + 0.82}]
    layout::stack 53.31 $cb_y 2 5
    column metal2 53.31 $cb_y 33.6

    # XMNB source and gate
    layout::rect metal1 [expr {$mnb_x + 2.04}] [expr {$mnb_y - 0.3}] [expr {$mnb_x + 2.78}] [expr {$mnb_y + 0.3}]
    layout::rect metal1 [expr {$mnb_x - 0.14}] -1.3 [expr {$mnb_x + 0.14}] [expr {$mnb_y - 1.05}]
    column metal2 $mnb_x [expr {$mnb_y + 0.7}] 3.9
    layout::pin BN metal2 $mnb_x 3.5 59.6 3.9

    layout::finish dw_ota
} error]} {
    layout::fail $error
}
