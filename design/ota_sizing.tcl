#!/usr/bin/env tclsh
# gm/ID sizing of dw_ota for least current at the settling target, after
# "Optimal and reusable design of OTAs for implantable medical devices"
# (F. Silveira, D. Flandre, P. Aguirre, sections 2 and 3). Sourcing this
# file defines the procedures only; running it extracts the device tables
# with ngspice into build/ota_sizing and prints the optimum.

package require math::complexnumbers
package require math::linearalgebra

namespace eval ota_sizing {
    namespace path ::math::complexnumbers
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # kit figures of ihp-sg13g2
    variable kit {
        rhigh_sheet_tt 1360.0  rhigh_sheet_wcs 1700.0
        rhigh_tc1 -2300e-6     rhigh_tc2 2.1e-6
        cmim_area 1.5e-15      cmim_perimeter 40e-18
        cap_wcs 1.1
        avt_nmos 7e-3 avt_pmos 4.5e-3
    }

    # stage, load and target; the unit current at slow_cold is what
    # dw_reference gives there (n Ut / R alone would give 0.68 of tt)
    variable spec {
        unit_current 50e-9
        unit_current_slow_cold 32.1e-9
        detector_resistance 300e3
        detector_capacitance 0.2e-12
        comparator_load 30e-15
        gain 10
        step 0.2
        error 0.01
        target_slow_cold 4.3e-6
        phase_margin 65.0
        noise_budget 0.62e-3
    }

    # design choices; the sweep takes the unit capacitor and the pair's
    # length from the lists
    variable design {
        unit_cap_sides {5.0 6.0 7.0 8.0}
        pair_lengths {2.0 4.0}
        unit_cap_side 5.0
        pair_length 2.0
        mirror_length 4.0
        second_length 2.0
        load_length 16.0
        load_gm_id 6.0
        mirror_unit_width 2.0
        input_wiring 8e-15
        output_wiring 8e-15
        zero_factor 1.0
        minimum_width 0.5
        noise_gamma 0.8
    }

    # corners of the tables: name, kit section, temperature
    variable corners {
        tt {section mos_tt temp 27}
        slow_cold {section mos_ss temp 0}
    }
}

# settling equation of the specification; slewing only when the step
# exceeds tau times the slew rate
proc ota_sizing::settling_time {tau slew_rate step {error 0.01}} {
    if {$tau <= 0 || $slew_rate <= 0 || $step <= 0 || $error <= 0 || $error >= 1} {
        error "ota_sizing: settling_time needs positive tau, slew rate and step and 0 < error < 1"
    }
    set linear [expr {$tau * $slew_rate}]
    if {$step > $linear} {
        return [expr {$tau * (log(1.0 / $error) - 1.0 + log($linear / $step) + $step / $linear)}]
    }
    return [expr {$tau * log(1.0 / $error)}]
}

# closed-loop step response of the stage in its linear range, with the
# amplifier as an integrator (unity gain at omega_t) and the detector's
# output resistance on both sides; returns the 1% settling time and the
# dominant time constant
#
#   AMP/step = omega_0 (1 + s tau_z) / ((1 + s tau_p) (tau_z s^2 + (1 + omega_0 tau_n) s + omega_0))
#
# where omega_0 = beta0 omega_t, tau_p is the driven side's RC, tau_n the
# quiet side's input capacitor recharging through the resistance, and
# tau_z the pole of the feedback factor that the same network makes
proc ota_sizing::linear_settling {omega_0 tau_p tau_n tau_z {error 0.01}} {
    set b [expr {1.0 + $omega_0 * $tau_n}]
    set discriminant [expr {$b * $b - 4.0 * $tau_z * $omega_0}]
    if {$discriminant >= 0} {
        set root [expr {sqrt($discriminant)}]
        set poles [list [list [expr {-1.0 / $tau_p}] 0.0] \
            [list [expr {(-$b + $root) / (2.0 * $tau_z)}] 0.0] \
            [list [expr {(-$b - $root) / (2.0 * $tau_z)}] 0.0]]
    } else {
        set root [expr {sqrt(-$discriminant)}]
        set poles [list [list [expr {-1.0 / $tau_p}] 0.0] \
            [list [expr {-$b / (2.0 * $tau_z)}] [expr {$root / (2.0 * $tau_z)}]] \
            [list [expr {-$b / (2.0 * $tau_z)}] [expr {-$root / (2.0 * $tau_z)}]]]
    }

    # keep the poles apart so that the residues stay finite
    for {set i 0} {$i < 3} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            set pi [lindex $poles $i]
            if {[mod [- $pi [lindex $poles $j]]] < 1e-6 * [mod $pi]} {
                lset poles $i 0 [expr {[lindex $pi 0] * (1.0 + 1e-4)}]
            }
        }
    }
    set residues {}
    foreach pole $poles {
        set denominator [* [list [expr {$tau_p * $tau_z}] 0.0] $pole]
        foreach other $poles {
            if {$other ne $pole} {
                set denominator [* $denominator [- $pole $other]]
            }
        }
        set numerator [list [expr {$omega_0 * (1.0 + [lindex $pole 0] * $tau_z)}] \
            [expr {$omega_0 * [lindex $pole 1] * $tau_z}]]
        lappend residues [/ $numerator $denominator]
    }

    set slowest [expr {min(-[lindex $poles 0 0], -[lindex $poles 1 0], -[lindex $poles 2 0])}]
    set dominant [expr {1.0 / $slowest}]

    # last exit from the error band, scanned back from a horizon that the
    # error has surely left
    set dt [expr {0.1 * $dominant}]
    set steps 150
    while {abs([step_error $poles $residues [expr {$steps * $dt}]]) > $error} {
        set steps [expr {2 * $steps}]
    }
    set last -1
    for {set i $steps} {$i >= 0} {incr i -1} {
        if {abs([step_error $poles $residues [expr {$i * $dt}]]) > $error} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        return [list 0.0 $dominant]
    }
    set low [expr {$last * $dt}]
    set high [expr {$low + $dt}]
    for {set k 0} {$k < 25} {incr k} {
        set t [expr {0.5 * ($low + $high)}]
        if {abs([step_error $poles $residues $t]) > $error} {
            set low $t
        } else {
            set high $t
        }
    }
    return [list $high $dominant]
}

proc ota_sizing::step_error {poles residues t} {
    set sum 0.0
    foreach pole $poles residue $residues {
        lassign $pole re im
        lassign $residue rr ri
        set magnitude [expr {exp($re * $t)}]
        set sum [expr {$sum + $magnitude * ($rr * cos($im * $t) - $ri * sin($im * $t))}]
    }
    return $sum
}

# rhigh resistance against tt 27 C
proc ota_sizing::rhigh_scale {temp sheet} {
    variable kit
    set dt [expr {$temp - 27.0}]
    return [expr {$sheet / [dict get $kit rhigh_sheet_tt] \
        * (1.0 + [dict get $kit rhigh_tc1] * $dt + [dict get $kit rhigh_tc2] * $dt * $dt)}]
}

proc ota_sizing::unit_capacitance {side {scale 1.0}} {
    variable kit
    return [expr {$scale * [dict get $kit cmim_area] * $side * $side \
        + [dict get $kit cmim_perimeter] * 4.0 * $side}]
}

# table files

proc ota_sizing::read_table {path} {
    if {![file exists $path]} {
        error "ota_sizing: table file $path is missing"
    }
    if {[catch {open $path r} channel]} {
        error "ota_sizing: table file $path can't be read: $channel"
    }
    set lines [split [read $channel] "\n"]
    close $channel

    set required {vgs id_um gm_id gds_id cgg_um cdrain_um}
    set names {}
    set columns {}
    set count 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$names eq {}} {
            set names $line
            foreach name $required {
                if {$name ni $names} {
                    error "ota_sizing: table file $path has no column $name in its header"
                }
            }
            foreach name $names {
                dict set columns $name {}
            }
            continue
        }
        if {[llength $line] != [llength $names]} {
            error "ota_sizing: table file $path line $number has [llength $line] fields, not [llength $names]"
        }
        foreach name $names field $line {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] \
                    || [string match -nocase *inf* $field]} {
                error "ota_sizing: table file $path line $number holds \"$field\", not a number"
            }
            dict lappend columns $name $field
        }
        incr count
    }
    if {$count < 10} {
        error "ota_sizing: table file $path holds $count rows, fewer than 10"
    }
    set previous ""
    set logs {}
    foreach current [dict get $columns id_um] {
        if {$current <= 0 || ($previous ne "" && $current <= $previous)} {
            error "ota_sizing: table file $path has drain currents that are not positive and rising"
        }
        lappend logs [expr {log($current)}]
        set previous $current
    }
    dict set columns log_id $logs
    return $columns
}

# index of the last entry of a rising list at or below x, by bisection
proc ota_sizing::bracket {values x} {
    set low 0
    set high [expr {[llength $values] - 1}]
    if {$x <= [lindex $values 0]} {
        return 0
    }
    if {$x >= [lindex $values $high]} {
        return [expr {$high - 1}]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# column y at a drain current per um of width, interpolated on log current
proc ota_sizing::lookup {table density yname} {
    set x [expr {log($density)}]
    set xs [dict get $table log_id]
    set ys [dict get $table $yname]
    set i [bracket $xs $x]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs [expr {$i + 1}]]
    set f [expr {max(0.0, min(1.0, ($x - $x0) / ($x1 - $x0)))}]
    set y0 [lindex $ys $i]
    return [expr {$y0 + $f * ([lindex $ys [expr {$i + 1}]] - $y0)}]
}

# current per um of width at a gm/ID, searched from strong inversion down
proc ota_sizing::density_at {table gm_id} {
    set values [dict get $table gm_id]
    set logs [dict get $table log_id]
    set last [expr {[llength $values] - 1}]
    if {$gm_id < [lindex $values $last]} {
        error "ota_sizing: gm/ID $gm_id lies below the table's range"
    }
    for {set i [expr {$last - 1}]} {$i >= 0} {incr i -1} {
        set g0 [lindex $values $i]
        if {$g0 >= $gm_id} {
            set g1 [lindex $values [expr {$i + 1}]]
            set f [expr {($gm_id - $g1) / ($g0 - $g1)}]
            set l0 [lindex $logs $i]
            set l1 [lindex $logs [expr {$i + 1}]]
            return [expr {exp($l1 + $f * ($l0 - $l1))}]
        }
    }
    error "ota_sizing: gm/ID $gm_id lies above the table's range"
}

# extraction with ngspice

proc ota_sizing::table_name {device length corner} {
    return [format "%s_l%s_%s.dat" $device $length $corner]
}

proc ota_sizing::write_deck {path table device length section temp} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOShv.lib]
    set width 10.0
    if {$device eq "nmos"} {
        set sign 1
    } else {
        set sign -1
    }
    set probe "@n.xm.nsg13_hv_${device}"
    set channel [open $path w]
    puts $channel "* gm/id table of sg13_hv_$device l=${length}u at $section $temp C"
    puts $channel ".lib \"$models\" $section"
    puts $channel ".temp $temp"
    puts $channel ".options method=gear reltol=1e-4"
    puts $channel "vg g 0 0"
    puts $channel "vd d 0 [expr {$sign * 0.8}]"
    puts $channel "xm d g 0 0 sg13_hv_$device w=${width}u l=${length}u"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "save g"
    foreach name {ids gm gds cgg cjd cgdol cdd} {
        puts $channel "save $probe\[$name\]"
    }
    if {$sign > 0} {
        puts $channel "dc vg 0.05 1.8 0.005"
    } else {
        puts $channel "dc vg -0.05 -1.8 -0.005"
    }
    puts $channel "let vgs = abs(v(g))"
    puts $channel "let id = abs($probe\[ids\])"
    puts $channel "let id_um = id / $width"
    puts $channel "let gm_id = abs($probe\[gm\]) / id"
    puts $channel "let gds_id = abs($probe\[gds\]) / id"
    puts $channel "let cgg_um = abs($probe\[cgg\]) / $width"
    puts $channel "let cdrain_um = (abs($probe\[cjd\]) + abs($probe\[cgdol\]) + abs($probe\[cdd\])) / $width"
    puts $channel "set wr_singlescale"
    puts $channel "set wr_vecnames"
    puts $channel "option numdgt=7"
    puts $channel "wrdata $table vgs id_um gm_id gds_id cgg_um cdrain_um"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

proc ota_sizing::run_ngspice {folder deck} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        error "ota_sizing: kit start-up file $init is missing"
    }
    file copy -force $init [file join $folder .spiceinit]
    set log [file rootname $deck].log
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] >& [file tail $log]} message]
    cd $here
    if {$failed} {
        error "ota_sizing: ngspice failed on $deck (see $log): $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*(Error|error:|ERROR).*$} $text line]} {
        error "ota_sizing: ngspice reported an error on $deck (see $log): [string trim $line]"
    }
}

proc ota_sizing::extract_tables {folder} {
    variable corners
    file mkdir $folder
    set tables {}
    foreach {device length} [table_set] {
        dict for {corner settings} $corners {
            set table [table_name $device $length $corner]
            set deck [file join $folder [file rootname $table].sp]
            file delete -force [file join $folder $table]
            write_deck $deck $table $device $length [dict get $settings section] [dict get $settings temp]
            run_ngspice $folder $deck
            dict set tables $device $length $corner [read_table [file join $folder $table]]
        }
    }
    return $tables
}

proc ota_sizing::load_tables {folder} {
    variable corners
    set tables {}
    foreach {device length} [table_set] {
        foreach corner [dict keys $corners] {
            dict set tables $device $length $corner \
                [read_table [file join $folder [table_name $device $length $corner]]]
        }
    }
    return $tables
}

# The complex system goes to tcllib's real solver as a system of twice
# the order, each unknown as its real and imaginary parts side by side.
proc ota_sizing::csolve {matrix vector} {
    set rows {}
    set right {}
    foreach row $matrix value $vector {
        set upper {}
        set lower {}
        foreach element $row {
            lassign $element re im
            lappend upper $re [expr {-$im}]
            lappend lower $im $re
        }
        lappend rows $upper $lower
        lappend right {*}$value
    }
    set result {}
    foreach {re im} [math::linearalgebra::solvePGauss $rows $right] {
        lappend result [list $re $im]
    }
    return $result
}

# loop gain of the stage, broken at the inverting gate, with the source
# network of the detector on that side; p is a dict of small-signal values
proc ota_sizing::loop_gain {p omega} {
    set s [list 0.0 $omega]
    foreach name {gm1 g1 c1 rz cc gm2 g2 co cf cp cin cdet gdet mirror_pole} {
        set $name [dict get $p $name]
    }
    set ratio [/ [list 1.0 0.0] [+ {1.0 0.0} [list 0.0 [expr {$omega / $mirror_pole}]]]]
    set drive [* [list [expr {$gm1 / 2.0}] 0.0] [+ {1.0 0.0} $ratio]]
    set zero {0.0 0.0}
    set gz [list [expr {1.0 / $rz}] 0.0]
    set yc1 [+ [list $g1 0.0] [* $s [list $c1 0.0]]]
    set ycc [* $s [list $cc 0.0]]
    set ycf [* $s [list $cf 0.0]]
    set ycin [* $s [list $cin 0.0]]
    set ycp [* $s [list $cp 0.0]]
    set yco [+ [list $g2 0.0] [* $s [list $co 0.0]]]
    set ydet [+ [list $gdet 0.0] [* $s [list $cdet 0.0]]]
    set minus {-1.0 -0.0}

    # nodes: first-stage output, zero resistor, output, inverting input, detector
    set matrix [list \
        [list [+ $yc1 $gz] [* $minus $gz] $zero $zero $zero] \
        [list [* $minus $gz] [+ $gz $ycc] [* $minus $ycc] $zero $zero] \
        [list [list $gm2 0.0] [* $minus $ycc] [+ [+ $yco $ycc] $ycf] [* $minus $ycf] $zero] \
        [list $zero $zero [* $minus $ycf] [+ [+ $ycf $ycp] $ycin] [* $minus $ycin]] \
        [list $zero $zero $zero [* $minus $ycin] [+ $ycin $ydet]]]
    set vector [list $drive $zero $zero $zero $zero]
    set voltages [csolve $matrix $vector]
    return [* $minus [lindex $voltages 3]]
}

proc ota_sizing::unwrap {angle reference} {
    set step [expr {$angle - $reference}]
    while {$step > 180.0} {set step [expr {$step - 360.0}]}
    while {$step < -180.0} {set step [expr {$step + 360.0}]}
    return [expr {$reference + $step}]
}

# unity-gain frequency (rad/s) and phase margin (degrees) of the loop,
# from its last crossing of unity gain
proc ota_sizing::phase_margin {p} {
    set degrees [expr {180.0 / acos(-1)}]
    set start [expr {log(2.0 * acos(-1) * 10.0)}]
    set stop [expr {log(2.0 * acos(-1) * 1e9)}]
    set points 64
    set phase ""
    set crossing ""
    for {set i 0} {$i <= $points} {incr i} {
        set x [expr {$start + ($stop - $start) * $i / $points}]
        set value [loop_gain $p [expr {exp($x)}]]
        set angle [expr {atan2([lindex $value 1], [lindex $value 0]) * $degrees}]
        set phase [expr {$phase eq "" ? $angle : [unwrap $angle $phase]}]
        if {[mod $value] >= 1.0} {
            set crossing [list $x $phase]
        }
    }
    if {$crossing eq ""} {
        error "ota_sizing: loop gain never reaches 1"
    }
    lassign $crossing low phase
    set high [expr {$low + ($stop - $start) / $points}]
    for {set k 0} {$k < 20} {incr k} {
        set x [expr {0.5 * ($low + $high)}]
        set value [loop_gain $p [expr {exp($x)}]]
        set angle [unwrap [expr {atan2([lindex $value 1], [lindex $value 0]) * $degrees}] $phase]
        if {[mod $value] >= 1.0} {
            set low $x
            set phase $angle
        } else {
            set high $x
        }
    }
    return [list [expr {exp($low)}] [expr {180.0 + $phase}]]
}

# device tables of one design: the input pair and the bias mirrors share
# one pMOS length; the second stage and the first-stage load are nMOS
proc ota_sizing::table_set {} {
    variable design
    set set {}
    foreach length [dict get $design pair_lengths] {
        lappend set pmos $length
    }
    if {[dict get $design mirror_length] ni [dict get $design pair_lengths]} {
        lappend set pmos [dict get $design mirror_length]
    }
    lappend set nmos [dict get $design second_length] nmos [dict get $design load_length]
    return $set
}

# figures of the stage at tt and slow_cold for a tail current i1 (tt); the
# second-stage current follows from equal slew rates unless i2 is given
proc ota_sizing::stage_point {tables gm_id_1 gm_id_2 cc i1 {i2 ""}} {
    variable spec
    variable design
    variable kit

    set pair_tt [dict get $tables pmos [dict get $design pair_length] tt]
    set pair_sc [dict get $tables pmos [dict get $design pair_length] slow_cold]
    set second_tt [dict get $tables nmos [dict get $design second_length] tt]
    set second_sc [dict get $tables nmos [dict get $design second_length] slow_cold]
    set load_tt [dict get $tables nmos [dict get $design load_length] tt]
    set mirror_tt [dict get $tables pmos [dict get $design mirror_length] tt]

    set iu [dict get $spec unit_current]
    set current_sc [expr {[dict get $spec unit_current_slow_cold] / $iu}]
    set resistance_sc [rhigh_scale 0.0 [dict get $kit rhigh_sheet_wcs]]
    set cap_sc [dict get $kit cap_wcs]
    set cf [unit_capacitance [dict get $design unit_cap_side]]
    set cin [expr {[dict get $spec gain] * $cf}]
    set rdet [dict get $spec detector_resistance]
    set cdet [dict get $spec detector_capacitance]

    set density_1 [density_at $pair_tt $gm_id_1]
    set density_2 [density_at $second_tt $gm_id_2]
    set density_3 [density_at $load_tt [dict get $design load_gm_id]]
    set density_m [expr {$iu / [dict get $design mirror_unit_width]}]
    set g1_sc [lookup $pair_sc [expr {$density_1 * $current_sc}] gm_id]

    # input pair and its share of the inverting input's capacitance
    set width_1 [expr {$i1 / 2.0 / $density_1}]
    set cp [expr {$width_1 * [lookup $pair_tt $density_1 cgg_um] + [dict get $design input_wiring]}]
    set cp_sc [expr {$width_1 * [lookup $pair_sc [expr {$density_1 * $current_sc}] cgg_um] \
        + [dict get $design input_wiring] * $cap_sc}]
    set beta [expr {$cf / ($cf + $cin + $cp)}]

    # output load, with the drains that the second-stage current brings
    set load_fixed [expr {[dict get $spec comparator_load] + [dict get $design output_wiring] \
        + $cf * (1.0 - $beta)}]
    set equal_slew [expr {$i2 eq ""}]
    if {$equal_slew} {
        set i2 [expr {$i1 * $load_fixed / $cc}]
    }
    set drain_2 [lookup $second_tt $density_2 cdrain_um]
    set drain_7 [lookup $mirror_tt $density_m cdrain_um]
    for {set k 0} {$k < 50} {incr k} {
        set width_2 [expr {$i2 / $density_2}]
        set width_7 [expr {$i2 / $density_m}]
        set cl [expr {$load_fixed + $width_2 * $drain_2 + $width_7 * $drain_7}]
        if {!$equal_slew} {
            break
        }
        set previous $i2
        set i2 [expr {$i1 * $cl / $cc}]
        if {abs($i2 - $previous) < 1e-6 * $i2} {
            break
        }
    }

    # first-stage output and mirror nodes
    set width_3 [expr {$i1 / 2.0 / $density_3}]
    set c1 [expr {$width_2 * [lookup $second_tt $density_2 cgg_um] \
        + $width_1 * [lookup $pair_tt $density_1 cdrain_um] \
        + $width_3 * [lookup $load_tt $density_3 cdrain_um]}]
    set mirror_cap [expr {2.0 * $width_3 * [lookup $load_tt $density_3 cgg_um] \
        + $width_1 * [lookup $pair_tt $density_1 cdrain_um] \
        + $width_3 * [lookup $load_tt $density_3 cdrain_um]}]
    set gm1 [expr {$gm_id_1 * $i1 / 2.0}]
    set gm2 [expr {$gm_id_2 * $i2}]
    set gm3 [expr {[dict get $design load_gm_id] * $i1 / 2.0}]
    set g1 [expr {$i1 / 2.0 * ([lookup $pair_tt $density_1 gds_id] + [lookup $load_tt $density_3 gds_id])}]
    set g2 [expr {$i2 * ([lookup $second_tt $density_2 gds_id] + [lookup $mirror_tt $density_m gds_id])}]
    set rz [expr {[dict get $design zero_factor] / $gm2}]
    set small [dict create gm1 $gm1 g1 $g1 c1 $c1 rz $rz cc $cc gm2 $gm2 g2 $g2 \
        co [expr {$cl - $cf * (1.0 - $beta)}] cf $cf cp $cp cin $cin cdet $cdet \
        gdet [expr {1.0 / $rdet}] mirror_pole [expr {$gm3 / $mirror_cap}]]

    # settling at tt and slow_cold, with the detector's output RC on both
    # sides; the slewing branch of the specification's equation is kept
    # on the dominant time constant of the closed loop
    set figures {}
    set error [dict get $spec error]
    foreach {corner scale g1_c r_scale c_scale cp_c} [list \
            tt 1.0 $gm_id_1 1.0 1.0 $cp \
            slow_cold $current_sc $g1_sc $resistance_sc $cap_sc $cp_sc] {
        set r [expr {$rdet * $r_scale}]
        set cf_c [expr {$cf * $c_scale}]
        set cin_c [expr {$cin * $c_scale}]
        set cdet_c [expr {$cdet * $c_scale}]
        set cc_c [expr {$cc * $c_scale}]
        set total_c [expr {$cin_c + $cf_c + $cp_c}]
        set omega_t [expr {$g1_c * $scale * $i1 / 2.0 / $cc_c}]
        set omega_0 [expr {$omega_t * $cf_c / $total_c}]
        set tau_p [expr {$r * ($cdet_c + $cin_c * ($cf_c + $cp_c) / $total_c)}]
        set tau_n [expr {$r * ($cin_c + $cdet_c)}]
        set tau_z [expr {$r * ($cin_c * $cdet_c + ($cf_c + $cp_c) * ($cin_c + $cdet_c)) / $total_c}]
        lassign [linear_settling $omega_0 $tau_p $tau_n $tau_z $error] linear dominant
        set slew [expr {$scale * min($i1 / $cc_c, $i2 / ($cl * $c_scale))}]
        set equation [settling_time $dominant $slew [dict get $spec step] $error]
        set total [expr {$equation - $dominant * log(1.0 / $error) + $linear}]
        dict set figures tau_$corner [expr {1.0 / $omega_0}]
        dict set figures dominant_$corner $dominant
        dict set figures slew_$corner $slew
        dict set figures settling_$corner $total
    }

    # offset from the kit's threshold mismatch, pair and load
    set avt_p [dict get $kit avt_pmos]
    set avt_n [dict get $kit avt_nmos]
    set area_1 [expr {$width_1 * [dict get $design pair_length]}]
    set area_3 [expr {$width_3 * [dict get $design load_length]}]
    set ratio [expr {[dict get $design load_gm_id] / $gm_id_1}]
    set offset [expr {sqrt(2.0 * $avt_p * $avt_p / $area_1 + 2.0 * $avt_n * $avt_n / $area_3 * $ratio * $ratio)}]

    # thermal noise of the pair and load at the output, tt, over the
    # noise bandwidth of a first-order loop
    set boltzmann [expr {1.380649e-23 * 300.15}]
    set input_density [expr {2.0 * 4.0 * $boltzmann * [dict get $design noise_gamma] / $gm1 \
        * (1.0 + $gm3 / $gm1)}]
    set noise [expr {sqrt($input_density / (4.0 * [dict get $figures tau_tt])) / $beta}]

    set narrowest [expr {min($width_1, $width_2, $width_3)}]
    return [dict merge $figures [dict create noise $noise narrowest $narrowest \
        gm_id_1 $gm_id_1 gm_id_2 $gm_id_2 gm_id_1_slow_cold $g1_sc \
        i1 $i1 i2 $i2 cc $cc cf $cf cin $cin cp $cp cl $cl c1 $c1 beta $beta \
        width_1 $width_1 width_2 $width_2 width_3 $width_3 rz $rz gm1 $gm1 gm2 $gm2 \
        offset $offset small_signal $small dc_gain [expr {$gm1 / $g1 * $gm2 / $g2}]]]
}

# least tail current that meets the settling target at slow_cold for one
# design point, by bisection; {} where none does
proc ota_sizing::evaluate {tables gm_id_1 gm_id_2 cc} {
    variable spec
    set iu [dict get $spec unit_current]
    set target [dict get $spec target_slow_cold]
    set low [expr {0.01 * $iu}]
    set high [expr {100.0 * $iu}]
    set result [stage_point $tables $gm_id_1 $gm_id_2 $cc $high]
    if {[dict get $result settling_slow_cold] > $target} {
        return {}
    }
    while {$high / $low > 1.002} {
        set i1 [expr {sqrt($low * $high)}]
        set point [stage_point $tables $gm_id_1 $gm_id_2 $cc $i1]
        if {[dict get $point settling_slow_cold] > $target} {
            set low $i1
        } else {
            set high $i1
            set result $point
        }
    }
    return $result
}

proc ota_sizing::with_margin {point} {
    lassign [phase_margin [dict get $point small_signal]] unity margin
    dict set point phase_margin $margin
    dict set point unity_hz [expr {$unity / 2.0 / acos(-1)}]
    dict set point total [expr {[dict get $point i1] + [dict get $point i2]}]
    return $point
}

# least total current over the unit capacitor, the pair's length, the
# gm/ID plane and Cc, within the noise budget and with the phase margin
# held at tt; the optimum's currents are then rounded up to whole unit
# mirrors and evaluated again
proc ota_sizing::sweep {tables} {
    variable spec
    variable design
    set best {}
    foreach side [dict get $design unit_cap_sides] {
        foreach length [dict get $design pair_lengths] {
            dict set design unit_cap_side $side
            dict set design pair_length $length
            foreach gm_id_1 {14 16 18 20 22 24} {
                foreach gm_id_2 {8 10 12 14 16} {
                    foreach cc {100e-15 130e-15 160e-15 200e-15 230e-15 260e-15 300e-15 350e-15 400e-15 500e-15 650e-15} {
                        set point [candidate $tables $gm_id_1 $gm_id_2 $cc $best]
                        if {$point ne ""} {
                            set best [dict merge $point [dict create unit_cap_side $side pair_length $length]]
                        }
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        error "ota_sizing: no design point meets the settling target, the noise budget and the phase margin"
    }

    dict set design unit_cap_side [dict get $best unit_cap_side]
    dict set design pair_length [dict get $best pair_length]
    set iu [dict get $spec unit_current]
    set tail_units [expr {int(ceil([dict get $best i1] / $iu - 1e-9))}]
    set second_units [expr {int(ceil([dict get $best i2] / $iu - 1e-9))}]
    set rounded [with_margin [stage_point $tables [dict get $best gm_id_1] [dict get $best gm_id_2] \
        [dict get $best cc] [expr {$tail_units * $iu}] [expr {$second_units * $iu}]]]
    return [dict merge $rounded [dict create unit_cap_side [dict get $best unit_cap_side] \
        pair_length [dict get $best pair_length] tail_units $tail_units second_units $second_units \
        continuous_total [dict get $best total]]]
}

# a design point that beats the best so far, or {}
proc ota_sizing::candidate {tables gm_id_1 gm_id_2 cc best} {
    variable spec
    variable design
    if {[catch {evaluate $tables $gm_id_1 $gm_id_2 $cc} point] || $point eq ""} {
        return {}
    }
    if {[dict get $point noise] > [dict get $spec noise_budget]
            || [dict get $point narrowest] < [dict get $design minimum_width]} {
        return {}
    }
    set total [expr {[dict get $point i1] + [dict get $point i2]}]
    if {$best ne "" && $total >= [dict get $best total]} {
        return {}
    }
    set point [with_margin $point]
    if {[dict get $point phase_margin] < [dict get $spec phase_margin]} {
        return {}
    }
    return $point
}

proc ota_sizing::report {point} {
    variable design
    set lines {}
    foreach {name format value} [list \
        total_ua %.3f [expr {[dict get $point total] * 1e6}] \
        continuous_total_ua %.3f [expr {[dict get $point continuous_total] * 1e6}] \
        tail_units %d [dict get $point tail_units] \
        second_stage_units %d [dict get $point second_units] \
        gm_id_pair %.1f [dict get $point gm_id_1] \
        gm_id_pair_slow_cold %.1f [dict get $point gm_id_1_slow_cold] \
        gm_id_second %.1f [dict get $point gm_id_2] \
        gm_id_load %.1f [dict get $design load_gm_id] \
        pair_w_um %.2f [dict get $point width_1] \
        pair_l_um %.1f [dict get $point pair_length] \
        load_w_um %.2f [dict get $point width_3] \
        load_l_um %.1f [dict get $design load_length] \
        second_w_um %.2f [dict get $point width_2] \
        second_l_um %.1f [dict get $design second_length] \
        cc_ff %.1f [expr {[dict get $point cc] * 1e15}] \
        rz_kohm %.0f [expr {[dict get $point rz] * 1e-3}] \
        unit_cap_um %.1f [dict get $point unit_cap_side] \
        cf_ff %.2f [expr {[dict get $point cf] * 1e15}] \
        input_cap_ff %.1f [expr {[dict get $point cp] * 1e15}] \
        first_node_ff %.1f [expr {[dict get $point c1] * 1e15}] \
        load_ff %.1f [expr {[dict get $point cl] * 1e15}] \
        feedback_factor %.4f [dict get $point beta] \
        phase_margin_deg %.1f [dict get $point phase_margin] \
        unity_gain_khz %.1f [expr {[dict get $point unity_hz] * 1e-3}] \
        dc_gain_db %.1f [expr {20.0 * log10([dict get $point dc_gain])}] \
        offset_sigma_mv %.2f [expr {[dict get $point offset] * 1e3}] \
        amplifier_noise_mv %.3f [expr {[dict get $point noise] * 1e3}] \
        tau_tt_us %.3f [expr {[dict get $point tau_tt] * 1e6}] \
        tau_slow_cold_us %.3f [expr {[dict get $point tau_slow_cold] * 1e6}] \
        dominant_tt_us %.3f [expr {[dict get $point dominant_tt] * 1e6}] \
        dominant_slow_cold_us %.3f [expr {[dict get $point dominant_slow_cold] * 1e6}] \
        settling_tt_us %.3f [expr {[dict get $point settling_tt] * 1e6}] \
        settling_slow_cold_us %.3f [expr {[dict get $point settling_slow_cold] * 1e6}]] {
        lappend lines "$name = [format $format $value]"
    }
    return [join $lines "\n"]
}

proc ota_sizing::main {arguments} {
    variable root
    set folder [file join $root build ota_sizing]
    if {[llength $arguments] > 0} {
        set folder [lindex $arguments 0]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "ota_sizing: PDK_ROOT is not set"
        return 1
    }
    if {[catch {
        set tables [extract_tables $folder]
        set best [sweep $tables]
        puts [report $best]
    } message]} {
        puts stderr $message
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ota_sizing::main $::argv]
}
