# Runs every tcltest file of the project, each in its own interpreter, and
# closes with one line of counts. A file that prints no tcltest summary
# counts as a failure.

set root [file normalize [file join [file dirname [info script]] ..]]
set files [lsort [concat \
    [glob -nocomplain [file join $root trim tests *.test]] \
    [glob -nocomplain [file join $root design tests *.test]] \
    [glob -nocomplain [file join $root bench tests *.test]] \
    [glob -nocomplain [file join $root rtl tb *.test]] \
    [glob -nocomplain [file join $root model tests *.test]] \
    [glob -nocomplain [file join $root layout tests *.test]]]]

set passed 0
set failed 0
foreach file $files {
    set name [string range $file [string length $root]+1 end]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
        if {$skip > 0} {
            puts "$name: $skip skipped, counted as failed"
            incr failed $skip
        }
    } else {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
    }
}
# the correlator's Icarus benches, each closing on its own count line
if {[catch {exec [info nameofexecutable] [file join $root rtl tb run.tcl] -strict 2>@1} output]} {
    puts $output
    puts "rtl/tb/run.tcl failed, counted as one failure"
    incr failed
} else {
    puts $output
}
set benches 0
foreach line [split $output \n] {
    if {[regexp {^\S+: (\d+) passed, (\d+) failed$} $line -> pass fail]} {
        incr passed $pass
        incr failed $fail
        incr benches
    }
}
if {$benches != 2} {
    puts "rtl/tb/run.tcl: $benches of 2 bench summaries found, counted as one failure"
    incr failed
}

if {![llength $files]} {
    puts "no test file found"
    incr failed
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
