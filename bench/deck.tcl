# tclsh bench/deck.tcl DECK
#
# One run of DECK through bench::ngspice (its checks and its other Newton
# starts included) in a process of its own, so that a command bench can run
# decks that do not depend on each other side by side. Prints nothing and
# exits 0 when the run is good; prints the error and exits 1 otherwise.

source [file join [file dirname [info script]] lib.tcl]

if {[llength $argv] != 1} {
    puts stderr "deck: usage: tclsh bench/deck.tcl DECK"
    exit 2
}
if {[catch {bench::ngspice [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
