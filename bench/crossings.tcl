# tclsh bench/crossings.tcl ?-jobs N? ?-table? ?CROSSING ...?
# -table rewrites doc/crossings.rst from the consoles already in build/crossings

namespace eval crossings {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable benches {startup input settle loop threshold ripple burst powerup}

    # name, conditions, configuration, corner, --at settings
    variable crossings {
        {fast_low_supply "ff, 70 C, 2.0 V, VDDL 1.32 V, passives bcs" signoff/dogwatch.toml fast_hot {vdd=2.0}}
        {slow_high_supply "ss, 0 C, 2.8 V, VDDL 1.08 V, passives wcs" signoff/dogwatch.toml slow_cold {vdd=2.8}}
        {slow_fast_passives "ss, 0 C, 2.0 V, VDDL 1.08 V, passives bcs" sweeps/crossings.toml slow_cold_rc_fast {}}
        {fast_slow_passives "ff, 70 C, 2.8 V, VDDL 1.32 V, passives wcs" sweeps/crossings.toml fast_hot_rc_slow {}}
    }
}

proc crossings::slurp {path} {
    if {[catch {open $path r} stream]} {
        error "crossings: cannot read $path"
    }
    set text [read $stream]
    close $stream
    return $text
}

proc crossings::spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

proc crossings::command {crossing jobs} {
    variable benches
    lassign $crossing name - config corner settings
    set words [list signoff sim $config {*}$benches --corner $corner]
    foreach setting $settings {
        lappend words --at $setting
    }
    lappend words --samples 0 -j $jobs --out build/crossings/$name
    return $words
}

# figures of each bench and verdicts of each row from signoff's console;
# returns {figures rows failures}, with figures as bench -> {name value ...}
# and rows as row -> {status detail}
proc crossings::parse {text benches} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\s*(\\w+)=(${number}(?:\\.\\.${number})?)\\s*\$"
    set figures {}
    set rows {}
    set failures {}
    foreach line [split $text \n] {
        if {[regexp {^row (\w+), ([^:]+): (.*)$} $line -> row status detail]} {
            dict set rows $row [list $status $detail]
            if {![regexp {^(met|missed) } $status]} {
                lappend failures "row $row $status"
            }
            continue
        }
        if {![regexp {^(\w+) [^:]*: (.*)$} $line -> bench rest] || $bench ni $benches} {
            continue
        }
        set pairs {}
        foreach pair [split $rest ,] {
            if {![regexp $pattern $pair -> name value]} {
                set pairs {}
                break
            }
            lappend pairs $name $value
        }
        if {[llength $pairs]} {
            dict set figures $bench $pairs
        } else {
            lappend failures "$bench: [string trim $rest]"
        }
    }
    foreach bench $benches {
        if {![dict exists $figures $bench] && [lsearch -glob $failures "$bench: *"] < 0} {
            lappend failures "$bench: no figures printed"
        }
    }
    return [list $figures $rows $failures]
}

proc crossings::run {crossing jobs} {
    variable root
    set folder [file join $root build crossings [lindex $crossing 0]]
    file mkdir $folder
    set words [command $crossing $jobs]
    puts [join $words]
    set start [clock seconds]
    set commit [checkout]
    set status [catch {exec {*}$words 2>@1} output]
    set minutes [format %.1f [expr {([clock seconds] - $start) / 60.0}]]
    puts $output
    spit [file join $folder console.log] $output\n
    set date [clock format $start -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    spit [file join $folder run.txt] [list [join $words] $date $minutes $status $commit]\n
}

proc crossings::table {header rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set lead "   * - "
        foreach cell $row {
            if {$cell eq ""} {
                set cell "\\-"
            }
            append text $lead $cell \n
            set lead "     - "
        }
    }
    return $text\n
}

# the commit that a run is made from, and whether the checkout had changes
proc crossings::checkout {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "crossings: cannot read the commit of $root: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no -- . :!doc/crossings.rst} changes]} {
        error "crossings: cannot read the state of $root: $changes"
    }
    if {$changes ne ""} {
        return "$commit with uncommitted changes"
    }
    return $commit
}

# every crossing's run read back, its figures and its failures; writes the
# page and returns the failures, each naming its console
proc crossings::report {path} {
    variable root
    variable benches
    variable crossings
    set runs {}
    set failures {}
    set missed {}
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        set folder [file join build crossings $name]
        if {![file exists [file join $root $folder run.txt]]} {
            lappend failures "$folder: not run"
            dict set runs $name {}
            continue
        }
        set record [slurp [file join $root $folder run.txt]]
        if {[llength $record] != 5} {
            error "crossings: $folder/run.txt is not a record of one run"
        }
        lassign $record words date minutes status commit
        lassign [parse [slurp [file join $root $folder console.log]] $benches] figures rows problems
        foreach problem $problems {
            lappend failures "$folder/console.log: $problem"
        }
        set misses 0
        dict for {row verdict} $rows {
            if {[string match missed* [lindex $verdict 0]]} {
                lappend missed "$name: row $row, [lindex $verdict 1]"
                incr misses
            }
        }
        if {$status && !$misses && ![llength $problems]} {
            lappend failures "$folder/console.log: signoff exited non-zero"
        }
        dict set runs $name [dict create words $words date $date minutes $minutes commit $commit figures $figures rows $rows]
    }

    set text "Crossings\n=========\n\n"
    append text "The corners of CI pair slow transistors with the cold end, the low supply and\n"
    append text "slow passives, and fast transistors with the hot end, the high supply and fast\n"
    append text "passives. The crossings below take the other combinations that the\n"
    append text "specification's ranges allow. Each block's shortest bench and the whole\n"
    append text "chain's power-up run once at each of them, with dw_detector, dw_feedback and\n"
    append text "dw_ota extracted as in CI, outside CI. ``make crossings`` runs them through\n"
    append text "``bench/crossings.tcl``, which also writes this page, and fails when a run\n"
    append text "fails or its console cannot be read. A missed row is reported here and does\n"
    append text "not fail the target.\n\n"
    append text "Passives bcs are the kit's low resistance and low capacitance, wcs the high\n"
    append text "ones. The HBT corner follows the transistors. VDDL is the logic rail of the\n"
    append text "transistor corner. The trim search inside the burst and ripple benches runs at\n"
    append text "27 C and 2.8 V at every crossing, as it does in CI.\n\n"

    append text "Rows\n----\n\n"
    set names [lmap crossing $crossings {lindex $crossing 0}]
    set row_names {}
    dict for {name run} $runs {
        if {[dict size $run]} {
            foreach row [dict keys [dict get $run rows]] {
                if {$row ni $row_names} {
                    lappend row_names $row
                }
            }
        }
    }
    set lines {}
    foreach row $row_names {
        set line [list "``$row``"]
        foreach name $names {
            set run [dict get $runs $name]
            if {![dict size $run] || ![dict exists $run rows $row]} {
                lappend line "not run"
                continue
            }
            lassign [dict get $run rows $row] status detail
            regsub { at \S+( \S+=\S+)*$} $detail {} detail
            lappend line "[lindex [split $status] 0]: $detail"
        }
        lappend lines $line
    }
    append text [table [concat Row $names] $lines]
    if {[llength $missed]} {
        append text "Rows missed:\n\n"
        foreach item $missed {
            append text "- $item\n"
        }
        append text \n
    } elseif {[llength $failures]} {
        append text "Every row that was measured was met. The failures below left the others\n"
        append text "unmeasured.\n\n"
    } else {
        append text "Every row of these benches was met at every crossing.\n\n"
    }
    if {[llength $failures]} {
        append text "Failures:\n\n"
        foreach item $failures {
            append text "- ``[string map {` '} $item]``\n"
        }
        append text \n
    }

    append text "Runs\n----\n\n"
    set lines {}
    foreach crossing $crossings {
        set name [lindex $crossing 0]
        set run [dict get $runs $name]
        if {[dict size $run]} {
            lappend lines [list $name [lindex $crossing 1] "``[dict get $run words]``" [dict get $run commit] [dict get $run date] [dict get $run minutes]]
        } else {
            lappend lines [list $name [lindex $crossing 1] "not run" "" "" ""]
        }
    }
    append text [table {Crossing Conditions Command Commit Date Minutes} $lines]

    append text "Figures\n-------\n\n"
    append text "Every figure that the benches printed, by bench. A bench that failed prints\n"
    append text "none, and a figure that a bench prints only under some conditions (such as\n"
    append text "``ready_us`` once READY is up within the run) is marked as not printed.\n\n"
    foreach bench $benches {
        append text "$bench\n[string repeat ~ [string length $bench]]\n\n"
        set figure_names {}
        foreach name $names {
            set run [dict get $runs $name]
            if {[dict size $run] && [dict exists $run figures $bench]} {
                foreach figure [dict keys [dict get $run figures $bench]] {
                    if {$figure ni $figure_names} {
                        lappend figure_names $figure
                    }
                }
            }
        }
        set lines {}
        foreach figure $figure_names {
            set line [list "``$figure``"]
            foreach name $names {
                set run [dict get $runs $name]
                if {![dict size $run]} {
                    lappend line "not run"
                } elseif {[dict exists $run figures $bench $figure]} {
                    lappend line [dict get $run figures $bench $figure]
                } else {
                    lappend line "not printed"
                }
            }
            lappend lines $line
        }
        append text [table [concat Figure $names] $lines]
    }
    spit $path [string trimright $text]\n
    return [list $failures $missed]
}

proc crossings::main {arguments} {
    variable root
    variable crossings
    set jobs 2
    set table_only 0
    set names {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -jobs {set arguments [lassign $arguments jobs]}
            -table {set table_only 1}
            default {lappend names $word}
        }
    }
    set known [lmap crossing $crossings {lindex $crossing 0}]
    foreach name $names {
        if {$name ni $known} {
            error "crossings: no crossing $name (known: $known)"
        }
    }
    cd $root
    if {!$table_only} {
        foreach crossing $crossings {
            if {![llength $names] || [lindex $crossing 0] in $names} {
                run $crossing $jobs
            }
        }
    }
    lassign [report [file join $root doc crossings.rst]] failures missed
    foreach item [concat $missed $failures] {
        puts $item
    }
    puts "crossings: doc/crossings.rst written, [llength $missed] rows missed, [llength $failures] failures"
    return [expr {[llength $failures] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} result]} {
        puts stderr $result
        exit 2
    }
    exit $result
}
