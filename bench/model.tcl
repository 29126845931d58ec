# model: the chain's real-number model from block runs at the corner

source [file join [file dirname [info script]] .. trim sim.tcl]

namespace eval model {
    variable frequency 403e6
    variable settle 12e-6
    variable bit 10e-6
    variable wake_code 0xB5
    variable level_dbm -45.0

    # detector sweep: short carriers stepped up through these levels
    variable sweep_dbm {-51 -45 -39 -33 -27}
    variable level_time 1.0e-6
    variable level_window 0.3e-6

    # stage steps at DETP, threshold ramp at AMP
    variable small_step 2.5e-3
    # the overload row's step, which drives AMP into its rail
    variable large_step 250e-3
    variable slope_span 50e-9
    variable ramp_top_mv 15.0
    variable ramp_bottom_mv -3.0
    variable ramp_time 150e-6
    variable hold_start 40e-6
    variable hold_end 2.01e-3
    variable droop_resolution 1e-3

    # model runs
    variable phases_ns {0 417 833}
    variable seeds 4
    variable sensitivity_dbm {-60 -40}
    variable sample_step 20e-9
}

# open-circuit peak of a 50 ohm source that delivers its available power
proc model::source_peak {dbm} {
    expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# columns of a wrdata file as one wave of time value pairs each
proc model::read_waves {path count} {
    set flat [trim::read_wave $path [expr {2 * $count}]]
    set width [expr {2 * $count}]
    set waves {}
    for {set column 0} {$column < $count} {incr column} {
        set wave {}
        for {set index [expr {2 * $column}]} {$index < [llength $flat]} {incr index $width} {
            lappend wave [lindex $flat $index] [lindex $flat [expr {$index + 1}]]
        }
        lappend waves $wave
    }
    return $waves
}

# values of a wave at from, from + step, ... up to to, in one pass
proc model::resample {wave from to step} {
    set count [expr {int(floor(($to - $from) / $step + 1e-6)) + 1}]
    set values {}
    set at $from
    set last_time {}
    foreach {time value} $wave {
        while {[llength $values] < $count && $time >= $at} {
            if {$time == $at} {
                lappend values $value
            } elseif {$last_time eq ""} {
                error "model: the wave starts after $at s"
            } else {
                lappend values [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
            }
            set at [expr {min($from + [llength $values] * $step, $to)}]
        }
        set last_time $time
        set last_value $value
    }
    if {[llength $values] < $count} {
        error "model: the wave does not reach $at s"
    }
    return $values
}

# means over consecutive periods from from up to to, as end time and mean
# pairs, in one pass
proc model::period_means {wave from to period} {
    set means {}
    set boundary [expr {$from + $period}]
    set area 0.0
    set last_time {}
    foreach {time value} $wave {
        if {$last_time ne "" && $time > $from} {
            set start [expr {max($last_time, $from)}]
            set start_value [expr {$last_value + ($value - $last_value) * ($start - $last_time) / ($time - $last_time)}]
            while {$time >= $boundary && $boundary <= $to + 1e-6 * $period} {
                set edge_value [expr {$last_value + ($value - $last_value) * ($boundary - $last_time) / ($time - $last_time)}]
                set area [expr {$area + 0.5 * ($start_value + $edge_value) * ($boundary - $start)}]
                lappend means $boundary [expr {$area / $period}]
                set area 0.0
                set start $boundary
                set start_value $edge_value
                set boundary [expr {$boundary + $period}]
            }
            if {$boundary > $to + 1e-6 * $period} {
                break
            }
            set area [expr {$area + 0.5 * ($start_value + $value) * ($time - $start)}]
        }
        set last_time $time
        set last_value $value
    }
    if {![llength $means]} {
        error "model: the wave holds no whole period from $from s"
    }
    return $means
}

# time-weighted mean of a wave over a window
proc model::mean {wave from to} {
    set area 0.0
    set span 0.0
    set count 0
    foreach {time value} $wave {
        if {$time >= $from && $time <= $to} {
            if {$count} {
                set width [expr {$time - $last_time}]
                set area [expr {$area + 0.5 * ($value + $last_value) * $width}]
                set span [expr {$span + $width}]
            }
            set last_time $time
            set last_value $value
            incr count
        }
    }
    if {$count < 2 || $span <= 0} {
        error "model: fewer than two samples from $from to $to s"
    }
    return [expr {$area / $span}]
}

proc model::extremes {wave from to} {
    set low {}
    set high {}
    foreach {time value} $wave {
        if {$time >= $from && $time <= $to} {
            if {$low eq "" || $value < $low} {
                set low $value
            }
            if {$high eq "" || $value > $high} {
                set high $value
            }
        }
    }
    if {$low eq ""} {
        error "model: no sample from $from to $to s"
    }
    return [list $low $high]
}

# linear interpolation; a time outside the wave fails
proc model::value_at {wave at} {
    set last_time {}
    foreach {time value} $wave {
        if {$time == $at} {
            return $value
        }
        if {$last_time ne "" && $last_time < $at && $time > $at} {
            return [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    error "model: the wave does not reach $at s"
}

# first crossing of a level after a time, rising or falling, interpolated
proc model::crossing {wave level after edge} {
    set last_time {}
    foreach {time value} $wave {
        if {$time < $after} {
            set last_time {}
            continue
        }
        if {$last_time ne ""} {
            if {$edge eq "rise" && $last_value < $level && $value >= $level
                    || $edge eq "fall" && $last_value > $level && $value <= $level} {
                return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set last_time $time
        set last_value $value
    }
    error "model: no $edge through $level after $after s"
}

# larger or smaller of unequal figures, for the worse edge
proc model::worst {values sense} {
    if {![llength $values]} {
        error "model: no figure to pick the worst of"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {$sense eq "larger" && $value > $pick || $sense eq "smaller" && $value < $pick} {
            set pick $value
        }
    }
    return $pick
}

# a parameter inside its physical range, or an error naming its source
proc model::check {name value low high source} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $value] || $value <= $low || $value >= $high} {
        error "model: $name = $value from $source is outside its physical range ($low to $high)"
    }
    return $value
}

# k and knee of det = k A^2 / sqrt(1 + (A/knee)^2). With y = (A^2/det)^2
# the law is the line y = 1/k^2 + A^2/(k knee)^2, fitted with relative
# weights so that the low levels count as much as the high ones.
proc model::fit_detector {amplitudes outputs} {
    if {[llength $amplitudes] != [llength $outputs] || [llength $amplitudes] < 3} {
        error "model: the detector fit needs three levels or more"
    }
    set sw 0.0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach amplitude $amplitudes output $outputs {
        if {$amplitude <= 0 || $output <= 0} {
            error "model: detector output $output V at $amplitude V is not positive"
        }
        set x [expr {$amplitude ** 2}]
        set y [expr {($x / $output) ** 2}]
        set weight [expr {1.0 / $y ** 2}]
        set sw [expr {$sw + $weight}]
        set sx [expr {$sx + $weight * $x}]
        set sy [expr {$sy + $weight * $y}]
        set sxx [expr {$sxx + $weight * $x * $x}]
        set sxy [expr {$sxy + $weight * $x * $y}]
    }
    set determinant [expr {$sw * $sxx - $sx * $sx}]
    if {$determinant <= 0} {
        error "model: the detector levels do not differ"
    }
    set intercept [expr {($sxx * $sy - $sx * $sxy) / $determinant}]
    set slope [expr {($sw * $sxy - $sx * $sy) / $determinant}]
    if {$intercept <= 0 || $slope <= 0} {
        error "model: the detector shows no square law with compression (fit $intercept + $slope A^2)"
    }
    set gain [expr {1.0 / sqrt($intercept)}]
    set knee [expr {sqrt($intercept / $slope)}]
    return [list $gain $knee]
}

proc model::detector_law {gain knee amplitude} {
    expr {$gain * $amplitude ** 2 / sqrt(1.0 + ($amplitude / $knee) ** 2)}
}

# largest error of the fitted law at the swept levels, in dB
proc model::fit_error_db {gain knee amplitudes outputs} {
    set worst 0.0
    foreach amplitude $amplitudes output $outputs {
        set error [expr {abs(20.0 * log10([detector_law $gain $knee $amplitude] / $output))}]
        set worst [expr {max($worst, $error)}]
    }
    return $worst
}

# Detector sweep file: time rfin time det. The carrier steps through the
# levels from start, each held for level_time, and each is read over the
# last window of its time. Returns the RFIN peaks, the outputs above rest,
# and the time for the output of the first level to reach 63%, read on
# means over whole carrier cycles.
proc model::detector_figures {path start levels level_time window period} {
    lassign [read_waves $path 2] rfin det
    if {[catch {
        set rest [mean $det [expr {$start - 2e-6}] $start]
        set peaks {}
        set outputs {}
        for {set index 0} {$index < $levels} {incr index} {
            set to [expr {$start + ($index + 1) * $level_time - 20e-9}]
            set from [expr {$to - $window}]
            lassign [extremes $rfin $from $to] low high
            lappend peaks [expr {($high - $low) / 2.0}]
            lappend outputs [expr {[mean $det $from $to] - $rest}]
        }
        set target [expr {$rest + 0.632 * [lindex $outputs 0]}]
        set cycles [period_means $det $start [expr {$start + $level_time}] $period]
        set tau [expr {[crossing $cycles $target $start rise] - $start}]
    } message]} {
        error "$message in $path"
    }
    return [list $peaks $outputs $tau]
}

# time constant of the exponential tail after a step: a line fitted to
# the log of the distance from the final value, between 50% and 5% of the
# step
proc model::tail_tau {wave step_time final_from final_to} {
    set initial [value_at $wave $step_time]
    set final [mean $wave $final_from $final_to]
    set size [expr {abs($final - $initial)}]
    if {$size <= 0} {
        error "model: no step after $step_time s"
    }
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {time value} $wave {
        if {$time <= $step_time || $time >= $final_from} {
            continue
        }
        set distance [expr {abs($final - $value) / $size}]
        if {$distance < 0.5 && $distance > 0.05} {
            set y [expr {log($distance)}]
            incr n
            set sx [expr {$sx + $time}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $time * $time}]
            set sxy [expr {$sxy + $time * $y}]
        }
    }
    if {$n < 5} {
        error "model: fewer than five samples on the tail after $step_time s"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope >= 0} {
        error "model: the tail after $step_time s does not settle"
    }
    return [expr {-1.0 / $slope}]
}

# steepest slope over a fixed span, rising or falling, as a positive rate
proc model::steepest {wave from to span sense} {
    set values [resample $wave $from $to [expr {$span / 5.0}]]
    set best 0.0
    foreach early [lrange $values 0 end-5] late [lrange $values 5 end] {
        set slope [expr {($late - $early) / $span}]
        if {$sense eq "fall"} {
            set slope [expr {-$slope}]
        }
        set best [expr {max($best, $slope)}]
    }
    return $best
}

# Ramp file: time amp time rx_n. AMP rests until rest_time, ramps up to
# top_time and back down. Returns the rising and falling trip points in mV
# above rest, read where RX_N crosses half the logic rail.
proc model::trip_figures {path rest_time top_time vlogic} {
    lassign [read_waves $path 2] amp rx
    if {[catch {
        set rest [mean $amp [expr {$rest_time - 2e-6}] $rest_time]
        set half [expr {$vlogic / 2.0}]
        if {[value_at $rx $rest_time] < $half} {
            error "model: RX_N shows carrier at rest"
        }
        set rise [value_at $amp [crossing $rx $half $rest_time fall]]
        set fall [value_at $amp [crossing $rx $half $top_time rise]]
    } message]} {
        error "$message in $path"
    }
    return [list [expr {($rise - $rest) * 1e3}] [expr {($fall - $rest) * 1e3}]]
}

# Step file: time amp time rx_n. A small step up at small_at and down at
# small_at + hold, then a large one likewise at large_at. Returns a dict of
# the stage's gain, time constants, slopes, its largest swing above rest
# under the large step, and the comparator's delays against its trip
# points (V above rest).
proc model::stage_figures {path small large small_at large_at hold vlogic trip hysteresis span} {
    lassign [read_waves $path 2] amp rx
    if {[catch {
        set before 2e-6
        set rest [mean $amp [expr {$small_at - $before}] $small_at]
        set up_end [expr {$small_at + $hold}]
        set high [mean $amp [expr {$up_end - $before}] $up_end]
        set down_end [expr {$up_end + $hold}]
        set figures [dict create gain [expr {($high - $rest) / $small}]]
        dict set figures tau_up [tail_tau $amp $small_at [expr {$up_end - $before}] $up_end]
        dict set figures tau_down [tail_tau $amp $up_end [expr {$down_end - $before}] $down_end]

        set half [expr {$vlogic / 2.0}]
        set crossed [crossing $amp [expr {$rest + $trip}] $small_at rise]
        dict set figures delay_rise [expr {[crossing $rx $half $crossed fall] - $crossed}]
        set crossed [crossing $amp [expr {$rest + $trip - $hysteresis}] $up_end fall]
        dict set figures delay_fall [expr {[crossing $rx $half $crossed rise] - $crossed}]

        set large_end [expr {$large_at + $hold}]
        dict set figures slew_up [steepest $amp $large_at $large_end $span rise]
        dict set figures swing [expr {[lindex [extremes $amp $large_at $large_end] 1] - $rest}]
        dict set figures slew_down [steepest $amp $large_end [expr {$large_end + $hold - $span}] $span fall]
    } message]} {
        error "$message in $path"
    }
    return $figures
}

# High-pass corner from two long runs, AMP at rest and AMP after a step
# held, each one column: the step's droop between from and to. A droop
# that stays within the resolution leaves only an upper bound. Returns the
# corner in Hz and 1 when it is a bound.
proc model::corner_figure {rest_path hold_path from to resolution} {
    lassign [read_waves $rest_path 1] rest
    lassign [read_waves $hold_path 1] hold
    if {[catch {
        set early [expr {[value_at $hold $from] - [value_at $rest $from]}]
        set late [expr {[value_at $hold $to] - [value_at $rest $to]}]
    } message]} {
        error "$message in $rest_path or $hold_path"
    }
    if {$early <= 0} {
        error "model: the held step in $hold_path is not above the rest in $rest_path"
    }
    set droop [expr {($early - $late) / $early}]
    set bound 0
    if {$droop <= $resolution} {
        set droop $resolution
        set bound 1
    }
    if {$droop >= 1} {
        error "model: the held step in $hold_path has gone at $to s"
    }
    set corner [expr {-log(1.0 - $droop) / (2.0 * acos(-1) * ($to - $from))}]
    return [list $corner $bound]
}

# supply file: time vbat time error; rejection from peak to peak
proc model::psr_figure {path from to} {
    lassign [read_waves $path 2] supply error
    if {[catch {
        lassign [extremes $supply $from $to] supply_low supply_high
        lassign [extremes $error $from $to] error_low error_high
    } message]} {
        error "$message in $path"
    }
    set swing [expr {$error_high - $error_low}]
    if {$swing <= 0 || $supply_high <= $supply_low} {
        error "model: no ripple in $path"
    }
    return [expr {20.0 * log10(($supply_high - $supply_low) / $swing)}]
}

# peak of AMP above its rest, from a one-column file
proc model::burst_amplitude {path start stop} {
    lassign [read_waves $path 1] amp
    if {[catch {
        set rest [mean $amp [expr {$start - 3e-6}] $start]
        lassign [extremes $amp $start $stop] - peak
    } message]} {
        error "$message in $path"
    }
    return [list [expr {$peak - $rest}] $rest]
}

proc model::amplitude_error_db {model transistor} {
    if {$model <= 0 || $transistor <= 0} {
        error "model: amplitudes $model and $transistor V cannot be compared in dB"
    }
    expr {abs(20.0 * log10($model / $transistor))}
}

# Result lines of the testbench: result index level code phase seed wake
# bits. Returns a list of level code phase seed wake; the count must match.
proc model::read_results {text expected source} {
    set results {}
    foreach line [split $text \n] {
        if {[string match "result *" $line]} {
            if {![regexp {^result \d+ (-?[0-9.]+) ([0-9a-f]{2}) (\d+) (\d+) ([01]) [0-9a-fx]{2}$} $line -> level code phase seed wake]} {
                error "model: garbled result '$line' from $source"
            }
            lappend results [list $level [scan $code %x] $phase $seed $wake]
        }
    }
    if {[llength $results] != $expected} {
        error "model: $source gave [llength $results] results, not $expected"
    }
    return $results
}

# right code not woken, or a flipped code woken
proc model::code_errors {results code} {
    set errors 0
    foreach result $results {
        lassign $result level sent phase seed wake
        if {($sent == $code) != $wake} {
            incr errors
        }
    }
    return $errors
}

# share of trials that woke at each level, as level share pairs in order
proc model::wake_rate {results} {
    set woke {}
    set trials {}
    foreach result $results {
        lassign $result level sent phase seed wake
        dict incr trials $level
        dict incr woke $level $wake
    }
    set rate {}
    foreach level [lsort -real [dict keys $trials]] {
        lappend rate $level [expr {double([dict get $woke $level]) / [dict get $trials $level]}]
    }
    return $rate
}

# lowest level from which every level up to the top woke in every trial,
# or nothing when the top level itself missed
proc model::sensitivity {rate} {
    set found {}
    foreach {share level} [lreverse $rate] {
        if {$share < 1.0} {
            break
        }
        set found $level
    }
    return $found
}

# .ic and Newton starts of bench::held_latches for the blocks of a deck
# without the threshold, and without the stage and comparator if stage is 0
proc model::latches {stage} {
    set lines {}
    foreach line [split [bench::held_latches ""] \n] {
        if {$line eq "" || [string match "*xth.*" $line]} {
            continue
        }
        if {!$stage && [regexp {^\.ic } $line]} {
            set line ".ic v(ready)=0"
        }
        if {!$stage && [string match "*v(inn)*" $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

# The detector behind the 50 ohm source and the L-match; envelope is the
# source's open-circuit peak as a PWL. Its load is the stage with the
# comparator, or with stage 0 only the stage's input capacitors to ground,
# as the detector bench has them. The stage moves DETP and DETN by several
# percent while it settles, and with its hold switches closed VREF rings
# for microseconds, so the detector's own output settles only into the
# capacitors.
# These runs integrate with trap, because gear damps the L-match's
# resonance: with gear at reltol 1e-3 the L-match alone gave 11.1 mV at
# RFIN at -45 dBm, against 25.1 mV with trap and a 0.05 ns step.
proc model::rf_deck {name envelope stop saves stage} {
    variable frequency
    set folder [bench::env SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set text "* model: $name, source and L-match into the detector\n"
    append text [bench::header]
    append text ".include [bench::env SIGNOFF_NETLIST]\n"
    append text ".include [file join $bench::root bench lmatch.inc]\n"
    append text "vbat vbat 0 {vdd}\nvddl vddl 0 {vlogic}\n"
    append text "xref vbat 0 bn bp vref ready dw_reference\n"
    append text "xdet vbat 0 rfin bn detp detn dw_detector\n"
    if {$stage} {
        append text ".include [file join $bench::root cells dw_junctions.spice]\n"
        append text "xfb detp detn inp inn amp vref ready 0 dw_feedback\n"
        append text "xj inp inn amp vref dw_junctions\n"
        append text "xota vbat 0 inp inn amp bn bp dw_ota\n"
        append text "xcmp vbat vddl 0 bn amp vref ready rx_n dw_comparator\n"
    } else {
        append text "xcdp detp 0 cap_cmim w=16u l=16u\nxcdn detn 0 cap_cmim w=16u l=16u\n"
    }
    if {$stage} {
        append text "cwamp amp 0 10f\n"
    }
    append text "cwvref vref 0 20f\ncwbn bn 0 20f\ncwbp bp vbat 20f\n"
    append text "venv env 0 pwl($envelope)\n"
    append text "brf src_open 0 v = v(env) * sin(2 * pi * $frequency * time)\n"
    append text "rsrc src_open src 50\n"
    append text "lcoil src coil {lmatch_l}\nrcoil coil rfin {lmatch_r}\ncmatch rfin 0 {lmatch_c}\n"
    append text [latches $stage]
    append text ".options method=trap\n"
    append text ".control\n"
    append text "save v(rfin) v(detp) v(detn)[expr {$stage ? " v(amp)" : ""}]\n"
    append text "tran 5n $stop\n"
    append text "let det = v(detp) - v(detn)\n"
    append text "wrdata [file join $folder $name.data] $saves\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text
    return $deck
}

# stage, threshold and comparator at the corner, driven at DETP through the
# detector's output resistance: steps, a threshold ramp, and two long runs
proc model::stage_deck {code} {
    variable settle
    variable small_step
    variable large_step
    variable ramp_top_mv
    variable ramp_bottom_mv
    variable ramp_time
    variable hold_end
    set folder [bench::env SIGNOFF_DIR]
    set vdet $trim::vdet
    set edge 100e-9
    set hold 20e-6

    set steps "0 $vdet $settle $vdet"
    foreach {at size} [list $settle $small_step [expr {$settle + 2 * $hold}] $large_step] {
        set high [expr {$vdet + $size}]
        append steps " [expr {$at + $edge}] $high [expr {$at + $hold}] $high"
        append steps " [expr {$at + $hold + $edge}] $vdet [expr {$at + 2 * $hold}] $vdet"
    }
    set top [expr {$vdet + $ramp_top_mv / 1000.0 / $trim::gain}]
    set bottom [expr {$vdet + $ramp_bottom_mv / 1000.0 / $trim::gain}]
    set ramp "0 $vdet $settle $vdet [expr {$settle + $ramp_time}] $top"
    append ramp " [expr {$settle + $ramp_time + 5e-6}] $top [expr {$settle + 2 * $ramp_time + 5e-6}] $bottom"
    set rest "0 $vdet $settle $vdet"
    set held "0 $vdet $settle $vdet [expr {$settle + $edge}] [expr {$vdet + $small_step}]"

    set deck [file join $folder stage.sp]
    set text "* model: stage, threshold and comparator at the corner, trim code $code\n"
    append text [bench::header]
    append text ".include [bench::env SIGNOFF_NETLIST]\n"
    append text [bench::trim_params $code]
    append text ".param vdet=$vdet rdet=$trim::rdet\n"
    append text "vdp sp 0 pwl($steps)\n"
    append text ".include [file join $bench::root bench stage.cir]\n"
    append text [bench::held_latches ""]
    append text ".control\n"
    append text "save v(amp) v(rx_n)\n"
    append text "tran 20n [expr {$settle + 4 * $hold}] 0 50n\n"
    append text "wrdata [file join $folder stage_steps.data] v(amp) v(rx_n)\n"
    append text "alter vdp pwl = \[ $ramp \]\n"
    append text "tran 20n [expr {$settle + 2 * $ramp_time + 5e-6}] 0 100n\n"
    append text "wrdata [file join $folder stage_ramp.data] v(amp) v(rx_n)\n"
    append text "alter vdp pwl = \[ $rest \]\n"
    append text "tran 1u $hold_end 0 20u\n"
    append text "wrdata [file join $folder stage_rest.data] v(amp)\n"
    append text "alter vdp pwl = \[ $held \]\n"
    append text "tran 1u $hold_end 0 20u\n"
    append text "wrdata [file join $folder stage_hold.data] v(amp)\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text
    return [list $deck $hold]
}

# the whole chain at the corner, trimmed, RF port terminated, 10 mV at
# 100 kHz on VBAT from 20 us
proc model::psr_deck {code} {
    set folder [bench::env SIGNOFF_DIR]
    set deck [file join $folder psr.sp]
    set text [bench::chain_deck "model: supply rejection" $code]
    append text "vbat vbat vbat_dc sin(0 10m 100k 20u)\n"
    append text "rsrc src 0 50\n"
    append text ".control\n"
    append text "save v(vbat) v(xa.amp) v(xa.vth)\n"
    append text "tran 20n 70u\n"
    append text "let error = v(xa.amp) - v(xa.vth)\n"
    append text "wrdata [file join $folder psr.data] v(vbat) error\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text
    return $deck
}

proc model::program {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        error "model: [lindex $args 0] failed: $output"
    }
    return $output
}

# the testbench and the real correlator, compiled with the parameters
proc model::compile {parameters} {
    set folder [bench::env SIGNOFF_DIR]
    set vvp [file join $folder dw_chain_tb.vvp]
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -Pdw_chain_tb.$name=[format %.6g $value]
    }
    set sources {}
    foreach source {model/dw_chain.sv model/dw_chain_tb.sv rtl/dw_correlator.sv rtl/dw_clock_gate.sv} {
        set path [file join $bench::root $source]
        if {![file readable $path]} {
            error "model: cannot read $path"
        }
        lappend sources $path
    }
    file delete $vvp
    program iverilog -g2012 -Wall -s dw_chain_tb -o $vvp {*}$overrides {*}$sources
    if {![file exists $vvp]} {
        error "model: iverilog wrote no $vvp"
    }
    return $vvp
}

proc model::write_trials {path trials} {
    set lines {}
    foreach trial $trials {
        lassign $trial level code phase
        lappend lines [format "%.1f %02x %d" $level $code $phase]
    }
    bench::spit $path [join $lines \n]\n
}

proc model::main {} {
    variable settle
    variable bit
    variable wake_code
    variable level_dbm
    variable sweep_dbm
    variable level_time
    variable level_window
    variable frequency
    variable small_step
    variable large_step
    variable slope_span
    variable ramp_time
    variable hold_start
    variable hold_end
    variable droop_resolution
    variable phases_ns
    variable seeds
    variable sensitivity_dbm
    variable sample_step

    set folder [bench::env SIGNOFF_DIR]
    set vlogic [bench::corner_param vlogic]

    # The detector sweep, the transistor run of one bit and the noise
    # estimate need no trim code, so they run beside the trim search and
    # the decks that take its code: the bit's run alone takes about half of
    # the bench's time.
    set period [expr {1.0 / $frequency}]
    set envelope "0 0 $settle 0"
    set time $settle
    foreach level $sweep_dbm {
        set peak [source_peak $level]
        append envelope " [expr {$time + 20e-9}] $peak [expr {$time + $level_time}] $peak"
        set time [expr {$time + $level_time}]
    }
    set detector_deck [rf_deck detector $envelope $time "v(rfin) det" 0]
    set start $settle
    set stop [expr {$start + $bit + 3e-6}]
    set peak [source_peak $level_dbm]
    set envelope "0 0 $start 0 [expr {$start + 20e-9}] $peak [expr {$start + $bit}] $peak [expr {$start + $bit + 20e-9}] 0"
    set bit_deck [rf_deck bit $envelope $stop "v(amp)" 1]
    set noise_bench [file join $bench::root bench settled_op.tcl]
    set noise_deck [file join $bench::root bench noise.sp]
    set beside [list [bench::start {*}[bench::deck_command $bit_deck]] \
        [bench::start {*}[bench::deck_command $detector_deck]] \
        [bench::start [info nameofexecutable] $noise_bench $noise_deck 30e-6]]

    # production trim at 27 C, then the stage and the supply decks at its
    # code side by side
    if {[catch {
        set code [trim::search trim::sim_trial]
        puts "trim_code = $code"
        lassign [stage_deck $code] deck hold
        bench::finish [list [bench::start {*}[bench::deck_command $deck]] \
            [bench::start {*}[bench::deck_command [psr_deck $code]]]]
    } message options]} {
        catch {bench::finish $beside}
        return -options $options $message
    }
    if {[catch {bench::finish $beside} outputs]} {
        error "model: $outputs"
    }
    set noise_output [lindex $outputs 2]

    # stage and comparator
    set source [file join $folder stage_ramp.data]
    lassign [trip_figures $source $settle [expr {$settle + $ramp_time + 5e-6}] $vlogic] rise_mv fall_mv
    set trip [expr {[check trip_mv $rise_mv 0 100 $source] / 1000.0}]
    set hysteresis [expr {[check hysteresis_mv [expr {$rise_mv - $fall_mv}] -1e-9 100 $source] / 1000.0}]
    set source [file join $folder stage_steps.data]
    set stage [stage_figures $source $small_step $large_step $settle [expr {$settle + 2 * $hold}] \
        $hold $vlogic $trip $hysteresis $slope_span]
    set tau [worst [list [dict get $stage tau_up] [dict get $stage tau_down]] larger]
    check stage_gain [dict get $stage gain] 0 1000 $source
    check stage_tau $tau 0 $hold $source
    foreach name {slew_up slew_down} {
        check $name [dict get $stage $name] 0 1e12 $source
    }
    check amp_max [dict get $stage swing] 0 10 $source
    foreach name {delay_rise delay_fall} {
        check $name [dict get $stage $name] -1e-12 $hold $source
    }
    lassign [corner_figure [file join $folder stage_rest.data] [file join $folder stage_hold.data] \
        $hold_start $hold_end $droop_resolution] corner bound
    check hp_corner $corner 0 1e6 [file join $folder stage_hold.data]

    # detector against level
    set source [file join $folder detector.data]
    lassign [detector_figures $source $settle [llength $sweep_dbm] $level_time $level_window $period] \
        peaks outputs det_tau
    lassign [fit_detector $peaks $outputs] det_gain det_knee
    check detector_gain $det_gain 0 1e6 $source
    check detector_knee $det_knee 0 1e3 $source
    check detector_tau $det_tau 0 $level_time $source
    set ratios {}
    foreach level $sweep_dbm peak $peaks {
        lappend ratios [expr {$peak / [source_peak $level]}]
    }
    set match_gain [check match_gain [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}] 0 1e3 $source]

    # supply rejection and noise
    set source [file join $folder psr.data]
    set psr_db [check psr_db [psr_figure $source 40e-6 70e-6] -200 200 $source]
    if {[catch {bench::value $noise_output noise_mv_rms} noise_mv]} {
        error "model: $noise_mv of $noise_bench on $noise_deck"
    }
    check noise_mv_rms $noise_mv 0 1e3 $noise_deck

    # transistor run of one bit
    set source [file join $folder bit.data]
    lassign [burst_amplitude $source $start [expr {$start + $bit + 1e-6}]] transistor_amp amp_rest

    # model parameters, every one from the runs above
    set parameters [dict create \
        MATCH_GAIN $match_gain DET_GAIN $det_gain DET_KNEE $det_knee DET_TAU $det_tau \
        STAGE_GAIN [dict get $stage gain] HP_CORNER $corner STAGE_TAU $tau \
        SLEW_UP [dict get $stage slew_up] SLEW_DOWN [dict get $stage slew_down] AMP_MAX [dict get $stage swing] \
        TRIP $trip HYSTERESIS $hysteresis \
        DELAY_RISE [dict get $stage delay_rise] DELAY_FALL [dict get $stage delay_fall] \
        PSR_DB $psr_db NOISE_RMS [expr {$noise_mv / 1000.0}] \
        TIME_STEP $sample_step SEEDS $seeds AGREEMENT_DBM $level_dbm CODE $wake_code]
    set vvp [compile $parameters]

    # model against transistors
    set model_path [file join $folder agreement_model.data]
    program vvp -n $vvp +agreement=$model_path
    lassign [read_waves $model_path 1] model_wave
    lassign [extremes $model_wave 0 [expr {$bit + 1e-6}]] - model_amp
    set amplitude_error [amplitude_error_db $model_amp $transistor_amp]
    lassign [read_waves $source 1] transistor_wave
    set model_times {}
    set model_values {}
    foreach {time value} $model_wave {
        if {$start + $time > $stop - 1e-9} {
            break
        }
        lappend model_times $time
        lappend model_values $value
    }
    set step [expr {[lindex $model_times 1] - [lindex $model_times 0]}]
    set transistor_values [resample $transistor_wave [expr {$start + [lindex $model_times 0]}] \
        [expr {$start + [lindex $model_times end]}] $step]
    set lines [list "# time_us model_amp_mv transistor_amp_mv"]
    foreach time $model_times value $model_values transistor $transistor_values {
        lappend lines [format "%.3f %.4f %.4f" [expr {$time * 1e6}] [expr {$value * 1e3}] [expr {($transistor - $amp_rest) * 1e3}]]
    }
    bench::spit [file join $folder agreement.data] [join $lines \n]\n

    # wake code, its flips and the sensitivity sweep
    set trials {}
    set codes [list $wake_code]
    for {set index 0} {$index < 8} {incr index} {
        lappend codes [expr {$wake_code ^ (1 << $index)}]
    }
    foreach sent $codes {
        foreach phase $phases_ns {
            lappend trials [list $level_dbm $sent $phase]
        }
    }
    set code_trials [llength $trials]
    lassign $sensitivity_dbm low high
    for {set level $low} {$level <= $high} {incr level} {
        foreach phase $phases_ns {
            lappend trials [list $level $wake_code $phase]
        }
    }
    set trials_path [file join $folder trials.txt]
    write_trials $trials_path $trials
    set text [program vvp -n $vvp +trials=$trials_path]
    set results [read_results $text [expr {[llength $trials] * $seeds}] $vvp]
    set code_results [lrange $results 0 [expr {$code_trials * $seeds - 1}]]
    set sweep_results [lrange $results [expr {$code_trials * $seeds}] end]
    set rate [wake_rate $sweep_results]
    set lines [list "# rf_dbm wake_share"]
    foreach {level share} $rate {
        lappend lines [format "%.1f %.4f" $level $share]
    }
    bench::spit [file join $folder wake_rate.data] [join $lines \n]\n
    set sensitivity [sensitivity $rate]

    # figures
    puts "match_gain = [format %.4g $match_gain]"
    puts "detector_gain = [format %.4g $det_gain]"
    puts "detector_knee_mv = [format %.4g [expr {$det_knee * 1e3}]]"
    puts "detector_fit_error_db = [format %.3f [fit_error_db $det_gain $det_knee $peaks $outputs]]"
    puts "detector_tau_ns = [format %.4g [expr {$det_tau * 1e9}]]"
    foreach level $sweep_dbm peak $peaks output $outputs {
        set name [string map {- m} $level]
        puts "rfin_mv_$name = [format %.4g [expr {$peak * 1e3}]]"
        puts "det_mv_$name = [format %.4g [expr {$output * 1e3}]]"
    }
    puts "stage_gain = [format %.4g [dict get $stage gain]]"
    puts "stage_tau_up_us = [format %.4g [expr {[dict get $stage tau_up] * 1e6}]]"
    puts "stage_tau_down_us = [format %.4g [expr {[dict get $stage tau_down] * 1e6}]]"
    puts "slew_up_v_per_us = [format %.4g [expr {[dict get $stage slew_up] * 1e-6}]]"
    puts "slew_down_v_per_us = [format %.4g [expr {[dict get $stage slew_down] * 1e-6}]]"
    puts "amp_max_mv = [format %.4g [expr {[dict get $stage swing] * 1e3}]]"
    if {$bound} {
        puts "hp_corner_max_hz = [format %.3g $corner]"
    } else {
        puts "hp_corner_hz = [format %.3g $corner]"
    }
    puts "trip_mv = [format %.4g $rise_mv]"
    puts "hysteresis_mv = [format %.4g [expr {$rise_mv - $fall_mv}]]"
    puts "delay_rise_us = [format %.4g [expr {[dict get $stage delay_rise] * 1e6}]]"
    puts "delay_fall_us = [format %.4g [expr {[dict get $stage delay_fall] * 1e6}]]"
    puts "psr_db = [format %.4g $psr_db]"
    puts "noise_estimate_mv_rms = [format %.4g $noise_mv]"
    puts "transistor_amp_mv = [format %.4g [expr {$transistor_amp * 1e3}]]"
    puts "model_amp_mv = [format %.4g [expr {$model_amp * 1e3}]]"
    puts "amplitude_error_db = [format %.3f $amplitude_error]"
    puts "code_trials = [llength $code_results]"
    puts "code_errors = [code_errors $code_results $wake_code]"
    if {$sensitivity eq ""} {
        puts "sensitivity: the code did not wake in every trial at $high dBm"
    } else {
        puts "sensitivity_dbm = $sensitivity"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
