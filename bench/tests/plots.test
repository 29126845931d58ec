package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. .. doc plots plots.tcl]

set cases [file normalize [file join [file dirname [info script]] .. .. tests cases plots]]

# a wave of time value pairs from two lists
proc wave {times values} {
    set out {}
    foreach time $times value $values {
        lappend out $time $value
    }
    return $out
}

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

test read-1 {two wrdata pairs read as one flat list} -body {
    set table [plots::read_table [file join $cases pair.data] 4]
    list [llength $table] [lindex $table 5] [lindex $table end]
} -result {12 2.0000000000e-03 0.0000000000e+00}

test read-2 {a comment header is skipped} -body {
    llength [plots::read_table [file join $cases spec model tt agreement.data] 3]
} -result 30

test read-3 {a cut line fails with the file and its line} -body {
    plots::read_table [file join $cases garbled.data] 4
} -returnCodes error -match glob -result {plots: garbled line 3 of */garbled.data: 2.0000000000e-06  3.00000000}

test read-4 {a missing file fails with its name} -body {
    plots::read_table [file join $cases no_such.data] 2
} -returnCodes error -match glob -result {plots: */no_such.data is missing}

test read-5 {a file of four columns read as two fails} -body {
    plots::read_table [file join $cases pair.data] 2
} -returnCodes error -match glob -result {plots: garbled line 1 of */pair.data:*}

test read-6 {nan is garbled} -body {
    plots::read_table [file join $cases nan.data] 2
} -returnCodes error -match glob -result {plots: garbled line 2 of */nan.data:*}

test read-7 {a single row fails} -body {
    plots::read_table [file join $cases one_row.data] 2
} -returnCodes error -match glob -result {plots: */one_row.data holds fewer than two rows of 2 columns}

test read-8 {a comment among the rows is garbled} -body {
    plots::read_table [file join $cases late_comment.data] 2
} -returnCodes error -match glob -result {plots: garbled line 2 of */late_comment.data:*}

test number-1 {scale suffixes, milli against mega} -body {
    lmap text {16u 10n 1m 1meg 2.5k 3e-6 7} {format %.3g [plots::spice_number $text]}
} -result {1.6e-05 1e-08 0.001 1e+06 2.5e+03 3e-06 7}

test number-2 {a word is no number} -body {
    plots::spice_number slot
} -returnCodes error -result {plots: 'slot' is not a SPICE number}

test param-1 {the slot of the threshold deck} -body {
    format %.3g [plots::deck_param [file join $cases threshold.sp] slot]
} -result 1.6e-05

test param-2 {a deck without the parameter fails with its name} -body {
    plots::deck_param [file join $cases no_slot.sp] slot
} -returnCodes error -match glob -result {plots: */no_slot.sp sets no .param slot}

test means-1 {a staircase with a settling tail reads each step} -body {
    # slots of 4 s: a spike just after each slot's start, then the level k
    set times {0}
    set values {0}
    for {set k 0} {$k < 3} {incr k} {
        lappend times [expr {4.0 * $k + 0.01}] [expr {4.0 * $k + 0.5}] [expr {4.0 * $k + 1.0}] [expr {4.0 * $k + 4.0}]
        lappend values 9.0 -9.0 $k $k
    }
    rounded [plots::slot_means [wave $times $values] 4.0 3]
} -result {0.000000 1.000000 2.000000}

test means-2 {a ramp sampled unevenly averages to its middle} -body {
    # the last quarter of a 4 s slot is 3 to 4 s; v = t, so the mean is 3.5
    rounded [plots::slot_means [wave {0 2.5 3.1 3.2 3.9 4.5} {0 2.5 3.1 3.2 3.9 4.5}] 4.0 1]
} -result 3.500000

test means-3 {a falling ramp reads its own middle, not the rising one's} -body {
    rounded [plots::slot_means [wave {0 2.5 3.1 3.2 3.9 4.5} {4.5 2.0 1.4 1.3 0.6 0.0}] 4.0 1]
} -result 1.000000

test means-4 {a wave that stops inside a window fails} -body {
    plots::slot_means [wave {0 1 2 3 5 6 7} {0 0 0 0 1 1 1}] 4.0 2
} -returnCodes error -result {plots: the wave does not cover slot 1 from 7 to 8 s}

test figure-1 {a printed figure} -body {
    plots::figure [file join $cases spec trim tt_sample_2 command.log] untrimmed_trip_mv
} -result 2.5

test figure-2 {a figure that was not printed fails with the log} -body {
    plots::figure [file join $cases spec trim tt_sample_2 command.log] bit_errors
} -returnCodes error -match glob -result {plots: */tt_sample_2/command.log prints no bit_errors}

test csv-1 {one row, a quoted place included} -body {
    list [plots::csv_row [file join $cases spec values.csv] trim] \
        [plots::csv_row [file join $cases spec values.csv] untrimmed_sigma]
} -result {{{tt sample 2} 1.25 {tt sample 1} 0.5} {{tt, sigma of 2 samples} 2.5}}

test csv-2 {a value that is no number fails} -body {
    plots::csv_row [file join $cases garbled.csv] trim
} -returnCodes error -match glob -result {plots: garbled line 3 of */garbled.csv: trim,tt sample 2,half,mV,schematic}

test csv-3 {a row that is missing fails} -body {
    plots::csv_row [file join $cases spec values.csv] wake_code
} -returnCodes error -match glob -result {plots: */values.csv has no row wake_code}

test csv-4 {a file without signoff's header fails} -body {
    plots::csv_row [file join $cases pair.data] trim
} -returnCodes error -match glob -result {plots: */pair.data does not start with signoff's header line}

test trim-1 {samples in order, each with its untrimmed trip point} -body {
    plots::trim_samples [file join $cases spec]
} -result {{1 0.5 12.0} {2 1.25 2.5}}

test trim-2 {a sample whose log disagrees with values.csv fails} -body {
    plots::trim_samples [file join $cases mismatch]
} -returnCodes error -match glob -result {plots: */tt_sample_1/command.log prints trip_error_mv = 0.5, but */values.csv has 0.75}

test label-1 {extracted blocks are named} -body {
    plots::netlist_label [list [file join $cases spec model tt] [file join $cases spec model fast_hot]]
} -result {dw_detector, dw_feedback, dw_ota extracted}

test label-2 {a run with nothing extracted is the schematic} -body {
    plots::netlist_label [list [file join $cases schematic]]
} -result schematic

test label-3 {folders that extract different blocks fail} -body {
    plots::netlist_label [list [file join $cases spec model tt] [file join $cases spec trim tt_sample_1]]
} -returnCodes error -match glob -result {plots: */tt_sample_1 and */model/tt differ in the blocks they extract}

test label-4 {a folder without cells.spice fails} -body {
    plots::netlist_label [list $cases]
} -returnCodes error -match glob -result {plots: */cells.spice is missing}

test wake-1 {a share above one fails before any plot} -body {
    plots::wake_rate [file join $cases bad_share] [makeDirectory plots_work] [file join [temporaryDirectory] wake_rate.png] test
} -returnCodes error -match glob -result {plots: */wake_rate.data has a share of 1.5 at -45 dBm, outside 0 to 1}

test main-1 {an unknown plot fails} -body {
    plots::main [list -out [makeDirectory plots_out] -spec [file join $cases spec] $cases test spectrum]
} -returnCodes error -match glob -result {plots: unknown plot spectrum*}

test main-2 {a run without a sign-off folder fails with its name} -body {
    plots::main [list [file join $cases no_run] test]
} -returnCodes error -match glob -result {plots: */no_run/build/signoff/dogwatch/spec is missing}

test stamp-1 {a file that is no PNG fails} -body {
    set path [makeFile "not a picture" fake.png]
    plots::stamp $path test
} -returnCodes error -match glob -result {plots: gnuplot wrote no PNG to */fake.png}

cleanupTests
