# logic: the correlator's benches in Icarus, its main bench around the chain
# model, in signoff's run folder

source [file join [file dirname [info script]] lib.tcl]
source [file join $bench::root rtl tb run.tcl]

if {[catch {
    cd $bench::root
    lassign [run_suite [bench::env SIGNOFF_DIR] [correlator_benches 1]] checks failures unknowns
} message]} {
    puts stderr "logic: $message"
    exit 1
}
puts "checks = $checks"
puts "failures = $failures"
puts "reset_unknowns = $unknowns"
