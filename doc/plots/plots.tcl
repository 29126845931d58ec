# tclsh doc/plots/plots.tcl ?-spec FOLDER? ?-out FOLDER? ROOT NAME ?PLOT ...?
# ROOT is a checkout whose `signoff run signoff/dogwatch.toml` has finished,
# and -spec names a folder of its spec layout kept elsewhere.

package require csv

namespace eval plots {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable corners {tt slow_cold fast_hot}
    variable names {burst stage threshold trim agreement wake_rate}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

source [file join $plots::root trim trim.tcl]

proc plots::slurp {path} {
    if {![file isfile $path] || [catch {open $path r} stream]} {
        error "plots: $path is missing"
    }
    set text [read $stream]
    close $stream
    return $text
}

# numeric columns, count to a line, as one flat list; comment lines may
# stand only at the top
proc plots::read_table {path count} {
    variable number
    set pattern "^\\s*(?:$number\\s+){[expr {$count - 1}]}$number\\s*\$"
    set values {}
    set rows 0
    set line_number 0
    foreach line [split [slurp $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$rows && [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp $pattern $line]} {
            error "plots: garbled line $line_number of $path: [string trim $line]"
        }
        lappend values {*}[regexp -all -inline {\S+} $line]
        incr rows
    }
    if {$rows < 2} {
        error "plots: $path holds fewer than two rows of $count columns"
    }
    return $values
}

# a SPICE number with its scale suffix
proc plots::spice_number {text} {
    variable number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase "^($number)(t|g|meg|k|m|u|n|p|f)?\[a-z\]*\$" [string trim $text] -> value suffix]} {
        error "plots: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# a .param of a deck, such as the threshold bench's slot
proc plots::deck_param {deck name} {
    set found {}
    foreach line [split [slurp $deck] \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            regexp -nocase "(?:^|\\s)$name\\s*=\\s*(\\S+)" $assignments -> found
        }
    }
    if {$found eq ""} {
        error "plots: $deck sets no .param $name"
    }
    return [spice_number $found]
}

# time average of a wave over the last quarter of each of count slots,
# the trapezoidal mean that ngspice's meas avg takes
proc plots::slot_means {wave slot count} {
    set means {}
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {($index + 0.75) * $slot}]
        set to [expr {($index + 1) * $slot}]
        set area 0.0
        set span 0.0
        set t0 {}
        foreach {t1 v1} $wave {
            if {$t0 ne "" && $t1 > $t0 && $t1 > $from && $t0 < $to} {
                set left [expr {max($t0, $from)}]
                set right [expr {min($t1, $to)}]
                set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
                set area [expr {$area + ($v0 + $slope * (0.5 * ($left + $right) - $t0)) * ($right - $left)}]
                set span [expr {$span + $right - $left}]
            }
            if {$t1 >= $to} {
                break
            }
            set t0 $t1
            set v0 $v1
        }
        if {$span < 0.999 * ($to - $from)} {
            error "plots: the wave does not cover slot $index from [format %.4g $from] to [format %.4g $to] s"
        }
        lappend means [expr {$area / $span}]
    }
    return $means
}

# a figure that a bench printed as name = number
proc plots::figure {path name} {
    variable number
    set found {}
    foreach line [split [slurp $path] \n] {
        regexp "^\\s*$name\\s*=\\s*($number)\\s*\$" $line -> found
    }
    if {$found eq ""} {
        error "plots: $path prints no $name"
    }
    return $found
}

# where and value of each line of one row in signoff's values.csv
proc plots::csv_row {path row} {
    variable number
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "plots: $path does not start with signoff's header line"
    }
    set found {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![regexp "^$number\$" [lindex $fields 2]]} {
            error "plots: garbled line $line_number of $path: $line"
        }
        if {[lindex $fields 0] eq $row} {
            lappend found [lindex $fields 1] [lindex $fields 2]
        }
    }
    if {![llength $found]} {
        error "plots: $path has no row $row"
    }
    return $found
}

# trim samples from values.csv, each checked against its own run folder:
# a list of sample, trimmed error and untrimmed trip point
proc plots::trim_samples {spec} {
    set csv [file join $spec values.csv]
    set samples {}
    foreach {where error} [csv_row $csv trim] {
        if {![regexp {^tt sample (\d+)$} $where -> sample]} {
            error "plots: row trim of $csv is at '$where', not at a tt sample"
        }
        set log [file join $spec trim tt_sample_$sample command.log]
        set printed [figure $log trip_error_mv]
        if {abs($printed - $error) > 1e-6 * max(1.0, abs($error))} {
            error "plots: $log prints trip_error_mv = $printed, but $csv has $error"
        }
        lappend samples [list $sample $error [figure $log untrimmed_trip_mv]]
    }
    return [lsort -integer -index 0 $samples]
}

# the blocks that a run simulated from their extracted layout
proc plots::extracted {folder} {
    set cells {}
    foreach line [split [slurp [file join $folder cells.spice]] \n] {
        if {[regexp {^\*\s*(\w+), extracted by Magic} $line -> cell]} {
            lappend cells $cell
        }
    }
    return [lsort $cells]
}

# one netlist label for run folders that must agree
proc plots::netlist_label {folders} {
    set first [extracted [lindex $folders 0]]
    foreach folder [lrange $folders 1 end] {
        if {[extracted $folder] ne $first} {
            error "plots: $folder and [lindex $folders 0] differ in the blocks they extract"
        }
    }
    if {![llength $first]} {
        return "schematic"
    }
    return "[join $first {, }] extracted"
}

proc plots::spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# a tEXt chunk before IEND that names the generator and the run
proc plots::stamp {png run} {
    set stream [open $png rb]
    set data [read $stream]
    close $stream
    set end [string last IEND $data]
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || $end < 12} {
        error "plots: gnuplot wrote no PNG to $png"
    }
    set note [encoding convertto utf-8 "Comment\0made by doc/plots/plots.tcl from $run"]
    set chunk [binary format I [string length $note]]tEXt$note[binary format I [zlib crc32 tEXt$note]]
    set data [string range $data 0 [expr {$end - 5}]]$chunk[string range $data [expr {$end - 4}] end]
    set stream [open $png wb]
    puts -nonewline $stream $data
    close $stream
}

proc plots::gnuplot {script settings png run} {
    variable here
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not installed (Debian's gnuplot-nox)"
    }
    set words {}
    dict for {name value} [dict merge $settings [dict create out $png run $run]] {
        lappend words "$name='[string map {' ''} $value]'"
    }
    file delete $png
    if {[catch {exec gnuplot -e [join $words {; }] [file join $here common.gp] [file join $here $script] 2>@1} message]} {
        error "plots: gnuplot failed on [file join $here $script]: $message"
    }
    if {$message ne ""} {
        error "plots: gnuplot warned on [file join $here $script]: $message"
    }
    stamp $png $run
}

# the -45 dBm burst at tt, stacked
proc plots::burst {spec work out run} {
    set folder [file join $spec burst tt]
    read_table [file join $folder chain.data] 10
    read_table [file join $folder strobe.data] 4
    gnuplot burst.gp [dict create \
        chain [file join $folder chain.data] strobe [file join $folder strobe.data] height 480 \
        netlist [netlist_label [list $folder]]] $out $run
}

# the stage's step and its loop gain at each corner
proc plots::stage {spec work out run} {
    variable corners
    set folders {}
    foreach corner $corners {
        set settle [file join $spec settle $corner]
        set loop [file join $spec loop $corner]
        read_table [file join $settle settle.data] 2
        read_table [file join $loop loop.data] 4
        lappend folders $settle $loop
    }
    gnuplot stage.gp [dict create spec $spec corners $corners netlist [netlist_label $folders]] $out $run
}

# VTH minus VREF at each trim code, as the threshold bench measures it
proc plots::threshold {spec work out run} {
    variable corners
    set folders {}
    foreach corner $corners {
        set folder [file join $spec threshold $corner]
        set slot [deck_param [file join $folder run.sp] slot]
        set table [read_table [file join $folder threshold.data] 4]
        set difference {}
        foreach {time vth - vref} $table {
            lappend difference $time [expr {$vth - $vref}]
        }
        set text "# code, VTH minus VREF (mV), $corner\n"
        set code 0
        foreach mean [slot_means $difference $slot 32] {
            append text "$code [format %.4f [expr {1e3 * $mean}]]\n"
            incr code
        }
        spit [file join $work threshold_$corner.txt] $text
        lappend folders $folder
    }
    gnuplot threshold.gp [dict create work $work corners $corners netlist [netlist_label $folders]] $out $run
}

# trim error and the untrimmed trip point of each mismatch sample
proc plots::trim {spec work out run} {
    set samples [trim_samples $spec]
    set sigma [csv_row [file join $spec values.csv] untrimmed_sigma]
    set text "# sample, trimmed error (mV), untrimmed trip point minus target (mV)\n"
    foreach sample $samples {
        lassign $sample number error untrimmed
        append text "$number $error [expr {$untrimmed - $::trim::target_mv}]\n"
    }
    spit [file join $work trim.txt] $text
    set folder [file join $spec trim tt_sample_[lindex $samples 0 0]]
    gnuplot trim.gp [dict create \
        table [file join $work trim.txt] count [llength $samples] sigma [format %.2f [lindex $sigma 1]] \
        target [format %g $::trim::target_mv] nominal $::trim::nominal_code \
        netlist [netlist_label [list $folder]]] $out $run
}

# the model against the transistors for a single-bit burst
proc plots::agreement {spec work out run} {
    variable corners
    set folders {}
    foreach corner $corners {
        set folder [file join $spec model $corner]
        read_table [file join $folder agreement.data] 3
        lappend folders $folder
    }
    gnuplot agreement.gp [dict create spec $spec corners $corners netlist [netlist_label $folders]] $out $run
}

# share of trials that woke with the right code against RF level, model
proc plots::wake_rate {spec work out run} {
    variable corners
    foreach corner $corners {
        set path [file join $spec model $corner wake_rate.data]
        foreach {level share} [read_table $path 2] {
            if {$share < 0 || $share > 1} {
                error "plots: $path has a share of $share at $level dBm, outside 0 to 1"
            }
        }
    }
    gnuplot wake_rate.gp [dict create spec $spec corners $corners] $out $run
}

proc plots::main {arguments} {
    variable root
    variable here
    variable names
    set spec {}
    set out $here
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -spec { set spec $value }
            -out { set out $value }
            default { error "plots: unknown option $option" }
        }
    }
    if {[llength $arguments] < 2} {
        error "plots: usage: tclsh doc/plots/plots.tcl ?-spec FOLDER? ?-out FOLDER? ROOT NAME ?PLOT ...?"
    }
    set arguments [lassign $arguments run_root run]
    if {$spec eq ""} {
        set spec [file join $run_root build signoff dogwatch spec]
    }
    if {![file isdirectory $spec]} {
        error "plots: $spec is missing"
    }
    if {[string trim $run] eq ""} {
        error "plots: the run has no name"
    }
    set chosen [expr {[llength $arguments] ? $arguments : $names}]
    foreach name $chosen {
        if {$name ni $names} {
            error "plots: unknown plot $name (one of $names)"
        }
    }

    file mkdir $out
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $temporary dogwatch_plots.[pid]]
    file mkdir $work
    try {
        foreach name $chosen {
            set png [file join $out $name.png]
            $name [file normalize $spec] $work $png $run
            puts "plots: wrote $png"
        }
    } finally {
        file delete -force $work
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
