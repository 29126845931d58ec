# Trim trials in simulation: the tester's step is a source behind the
# detector's output resistance, and the comparator's RX_N is read back.

source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] .. bench lib.tcl]

namespace eval trim {
    variable rdet 260e3
    variable vdet 0.5
    variable settle 10e-6
    variable window 20e-6
    variable shift_time 20e-6
}

# the deck for one run of the stage at 27 C and 2.8 V; drive is the wave at
# DETP as time and volts above vdet pairs, held after its last point
proc trim::stage_deck {name code drive stop {step_max ""} {extra ""} {probes "v(amp) v(rx_n)"}} {
    variable rdet
    variable vdet
    set folder [bench::env SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set text "* $name\n"
    append text [bench::header temp 27 vdd 2.8 vlogic 1.2]
    append text ".include [bench::env SIGNOFF_NETLIST]\n"
    append text [bench::trim_params $code]
    append text ".param vdet=$vdet rdet=$rdet\n"
    set points "0 $vdet"
    foreach {time dv} $drive {
        append points " $time [expr {$vdet + $dv}]"
    }
    append text "vdp sp 0 pwl($points)\n"
    append text ".include [file join $bench::root bench stage.cir]\n"
    append text [bench::held_latches ""]
    append text $extra
    append text ".control\n"
    if {$step_max eq ""} {
        append text "tran 20n $stop\n"
    } else {
        append text "tran 20n $stop 0 $step_max\n"
    }
    append text "wrdata [file join $folder $name.data] $probes\n"
    append text ".endc\n.end\n"
    bench::spit $deck $text
    return $deck
}

# one run of the stage deck
# A comparator that lands within microvolts of its trip point snaps faster
# than the default step control follows, and ngspice can stop on "timestep
# too small". Such a run is repeated once with a 10 ns maximum step, its
# first log kept beside, and any other failure, or a second one, still
# stops the trim.
proc trim::run_stage {name code drive stop} {
    set deck [stage_deck $name $code $drive $stop]
    if {[catch {bench::ngspice $deck} message]} {
        if {![string match -nocase "*timestep too small*" $message]} {
            error $message $::errorInfo
        }
        set log [file rootname $deck].log
        file rename -force $log [file rootname $deck].first.log
        bench::ngspice [stage_deck $name $code $drive $stop 10n]
    }
}

# columns of wrdata: time amp time rx_n
proc trim::read_pair {path} {
    set wave [read_wave $path 4]
    set amp {}
    set rx {}
    foreach {time a - r} $wave {
        lappend amp $time $a
        lappend rx $time $r
    }
    return [list $amp $rx]
}

# one trial: 1 when the threshold-level step trips the comparator
proc trim::sim_trial {code} {
    variable settle
    variable window
    set dv [expr {[step_mv] / 1000.0}]
    set name trial_$code
    run_stage $name $code [list $settle 0 [expr {$settle + 100e-9}] $dv] [expr {$settle + $window}]
    lassign [read_pair [file join [bench::env SIGNOFF_DIR] $name.data]] amp rx
    return [tripped $rx 1.2 $settle]
}

# rising trip point above rest at a code, from a ramp at AMP from low_mv to
# high_mv over ramp seconds. The rest is read after the settle time; a ramp
# that starts below rest steps there first and settles again, so that a
# trip point below rest is found too. The comparator's delay at small
# overdrive makes a fast ramp read high: at one sample (tt seed 5, code 17)
# 25 mV over 100, 200 and 400 us read 8.32, 8.13 and 8.01 mV
proc trim::sim_trip_mv {code low_mv high_mv ramp} {
    variable settle
    variable gain
    set low [expr {$low_mv / 1000.0 / $gain}]
    set high [expr {$high_mv / 1000.0 / $gain}]
    set start $settle
    set drive {}
    if {$low_mv != 0} {
        set start [expr {2 * $settle}]
        lappend drive $settle 0 [expr {$settle + 100e-9}] $low
    }
    lappend drive $start $low [expr {$start + $ramp}] $high
    set name ramp_${code}_${high_mv}mv
    run_stage $name $code $drive [expr {$start + $ramp}]
    lassign [read_pair [file join [bench::env SIGNOFF_DIR] $name.data]] amp rx
    return [trip_point_mv $amp $rx 1.2 $settle $start]
}

# signed hold shift of this sample at a code, in mV: AMP minus VREF
# shift_time after READY rises, against a run with READY held low. The
# held run ties R1, the first stage of READY's buffer, to ground through
# 10 ohm, and the released run carries the same resistor at 1e15 ohm, so
# that both decks list the same devices and draw the same mismatch.
proc trim::sim_hold_shift_mv {code} {
    variable shift_time
    set folder [bench::env SIGNOFF_DIR]
    set waves {}
    foreach {name ohms} {hold_released 1e15 hold_held 10} {
        set deck [stage_deck $name $code [list $shift_time 0] $shift_time "" "rhold xref.r1 0 $ohms\n" "v(amp) v(vref)"]
        bench::ngspice $deck
        set difference {}
        foreach {time amp - vref} [read_wave [file join $folder $name.data] 4] {
            lappend difference $time [expr {$amp - $vref}]
        }
        lappend waves $difference
    }
    hold_shift_mv {*}$waves $shift_time
}
