package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. lib.tcl]

set cases [file join [file dirname [info script]] .. .. tests cases bench]

test edges-1 {one pulse low is two edges} -body {
    bench::count_edges {0 1.2 1e-6 1.2 2e-6 0.0 3e-6 1.2} 0.6
} -result 2

test edges-2 {a wave that stays on one side has none} -body {
    bench::count_edges {0 1.2 1e-6 0.9 2e-6 0.7 3e-6 1.2} 0.6
} -result 0

test edges-3 {the level matters: half the rail, not the rail} -body {
    list [bench::count_edges {0 1.2 1e-6 0.9 2e-6 1.2} 0.6] [bench::count_edges {0 1.2 1e-6 0.5 2e-6 1.2} 0.6]
} -result {0 2}

test edges-4 {a wave starting low counts its rise} -body {
    bench::count_edges {0 0.0 1e-6 1.2 2e-6 1.2} 0.6
} -result 1

test edges-5 {one sample fails} -body {
    bench::count_edges {0 1.2} 0.6
} -returnCodes error -match glob -result {*fewer than two samples*}

test value-1 {the last printed value of a name is taken} -body {
    bench::value "x = 1.5\nsomething\nx = 2.5e-3 at= 3\n" x
} -result 2.5e-3

test value-2 {a missing name fails} -body {
    bench::value "y = 1\n" x
} -returnCodes error -result {bench: no value of x in the ngspice log}

test value-3 {a name is not matched inside a longer one} -body {
    bench::value "xx = 1\nx = 2\n" x
} -result 2

test header-1 {the header needs signoff's variable} -setup {
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    bench::header temp 27
} -returnCodes error -result {bench: SIGNOFF_HEADER is not set; run this bench through signoff}

test header-2 {temperature and supply are replaced, the rest kept} -setup {
    set ::env(SIGNOFF_HEADER) [file join $cases header.spice]
} -body {
    bench::header temp 27 vdd 2.8
} -cleanup {
    unset ::env(SIGNOFF_HEADER)
} -result ".lib models.lib mos_ss\n.option seed=1\n.param vlogic=1.08\n\n.temp 27\n.param vdd=2.8\n.include [file join $bench::root bench gmin.inc]\n"

test param-1 {a corner parameter is read from the header} -setup {
    set ::env(SIGNOFF_HEADER) [file join $cases header.spice]
} -body {
    list [bench::corner_param vlogic] [bench::corner_param vdd]
} -cleanup {
    unset ::env(SIGNOFF_HEADER)
} -result {1.08 2.0}

test param-2 {a parameter the header lacks fails} -setup {
    set ::env(SIGNOFF_HEADER) [file join $cases header.spice]
} -body {
    bench::corner_param nothing
} -cleanup {
    unset ::env(SIGNOFF_HEADER)
} -returnCodes error -result {bench: the corner's header sets no nothing}

test strobe-1 {bits are read while the strobe is high, in order} -body {
    set strobe {0 0 1 1 2 0 3 0 4 1 5 0 6 0}
    set bit    {0 0 1 1 2 1 3 0 4 0 5 0 6 1}
    bench::strobed_bits $strobe $bit
} -result {1 0}

test strobe-2 {no strobe, no bits} -body {
    bench::strobed_bits {0 0 1 0} {0 1 1 1}
} -result {}

test strobe-3 {a strobe still high at the end is not counted} -body {
    bench::strobed_bits {0 0 1 1 2 0 3 1} {0 0 1 0 2 0 3 1}
} -result 0

test strobe-4 {waves of different lengths fail} -body {
    bench::strobed_bits {0 0 1 1} {0 0}
} -returnCodes error -result {bench: the strobe and bit waves do not match}

test trim-1 {trim bits are the code's binary digits, LSB first} -body {
    bench::trim_params 14
} -result ".param trim0=0\n.param trim1=1\n.param trim2=1\n.param trim3=1\n.param trim4=0\n"

test raw-1 {the last point of an ascii raw file, by variable} -body {
    set point [bench::raw_last [file join $cases state_raw.txt]]
    list [dict get $point v(ready)] [dict get $point v(xref.rt)] [dict get $point time]
} -result {2.799952168081671e+00 2.799994050000000e+00 3.000000000000000e-05}

test raw-2 {a point cut short fails with the file's name} -body {
    bench::raw_last [file join $cases state_truncated_raw.txt]
} -returnCodes error -match glob -result {bench: *state_truncated_raw.txt holds 6 values of 4 variables}

test raw-3 {a file that is not a raw file fails with its name} -body {
    bench::raw_last [file join $cases garbled.data]
} -returnCodes error -match glob -result {bench: cannot read the variables of *garbled.data}

test junctions-1 {a stage deck with its junctions and gmin passes, includes followed} -body {
    bench::junction_faults [bench::deck_text [file join $cases junctions_good.sp]]
} -result {}

test junctions-2 {a deck without dw_feedback needs none} -body {
    bench::junction_faults "* ota alone\nxota vbat 0 inp inn amp bn bp dw_ota\n"
} -result {}

test junctions-3 {dw_feedback without its junctions names them} -body {
    bench::junction_faults [bench::deck_text [file join $cases junctions_absent.sp]]
} -result {{no instance of dw_junctions beside dw_feedback} {no definition of dw_junctions}}

test junctions-4 {a junction without its drawn size is named} -body {
    bench::junction_faults [bench::deck_text [file join $cases junctions_no_area.sp]]
} -match glob -result {{no drawn area (l and w) on 'XDRN INN AMP dpantenna'}}

test junctions-5 {ngspice's own gmin is refused} -body {
    bench::junction_faults [bench::deck_text [file join $cases junctions_no_gmin.sp]]
} -result {{no gmin setting}}

test junctions-6 {a diode other than the kit's, and a gmin of 1 pS, are both named} -body {
    bench::junction_faults [bench::deck_text [file join $cases junctions_no_model.sp]]
} -result {{no junction model (dpantenna) in dw_junctions} {gmin = 1e-12, not far below the junctions' leakage (1e-15 at most)}}

test junctions-7 {run_deck refuses such a deck before ngspice runs} -body {
    bench::run_deck [file join $cases junctions_absent.sp]
} -returnCodes error -match glob -result {bench: *junctions_absent.sp: no instance of dw_junctions*}

test junctions-8 {the project's junction file and the benches' gmin pass} -body {
    set text [bench::slurp [file join $bench::root cells dw_junctions.spice]]
    append text \n [bench::slurp [file join $bench::root bench gmin.inc]]
    bench::junction_faults "xfb detp detn inp inn amp vref ready 0 dw_feedback\nxj inp inn amp vref dw_junctions\n$text"
} -result {}

test junctions-9 {the junction file alone sets no gmin} -body {
    set text [bench::slurp [file join $bench::root cells dw_junctions.spice]]
    bench::junction_faults "xfb detp detn inp inn amp vref ready 0 dw_feedback\nxj inp inn amp vref dw_junctions\n$text"
} -result {{no gmin setting}}

test start-1 {only the start asked for becomes a line, even when it begins the next one} -body {
    set text "* deck\n*@start .nodeset v(a)=1\n*@start .nodeset v(a)=1 v(b)=2\n.end"
    list [bench::with_start $text 1] [bench::with_start $text 2]
} -result [list "* deck\n.nodeset v(a)=1\n*@start .nodeset v(a)=1 v(b)=2\n.end" "* deck\n*@start .nodeset v(a)=1\n.nodeset v(a)=1 v(b)=2\n.end"]

test start-2 {a start that the deck does not have fails} -body {
    bench::with_start "* deck\n*@start .nodeset v(a)=1\n.end" 2
} -returnCodes error -result {bench: the deck has no start 2}

# a stand-in for ngspice on PATH: the deck's operating point falls back to a
# transient one unless the deck holds a .nodeset line, and a run that fell
# back, or any run when the deck says "stop always", stops on its time step
proc fake_ngspice {folder} {
    set script [file join $folder ngspice]
    set stream [open $script w]
    puts $stream {#!/bin/sh
deck="$2"
echo "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
if grep -q '^\.nodeset' "$deck"; then
    if grep -q 'stop always' "$deck"; then
        echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-19: trouble with node \"bn\""
        exit 1
    fi
    echo "No. of Data Rows : 3"
    echo "x = 1"
else
    echo "Note: Transient op started"
    echo "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-19: trouble with node \"bn\""
    exit 1
fi}
    close $stream
    file attributes $script -permissions 0755
}

proc with_fake_ngspice {folder body} {
    fake_ngspice $folder
    set path $::env(PATH)
    set ::env(PATH) "$folder:$path"
    set failed [catch {uplevel 1 $body} result options]
    set ::env(PATH) $path
    if {$failed} {
        return -options $options $result
    }
    return $result
}

test fallback-1 {a run that fell back and then stopped on its time step is run again from the next start} -body {
    set folder [makeDirectory fallback_1]
    set deck [file join $folder t.sp]
    bench::spit $deck "* deck\n*@start .nodeset v(a)=1\n.end\n"
    with_fake_ngspice $folder {
        set text [bench::ngspice $deck]
    }
    list [bench::value $text x] [file exists [file join $folder t.fallback1.log]] [regexp -line {^\.nodeset v\(a\)=1$} [bench::slurp $deck]]
} -result {1 1 1}

test fallback-2 {a run that stopped without falling back fails at once, with no other start tried} -body {
    set folder [makeDirectory fallback_2]
    set deck [file join $folder t.sp]
    bench::spit $deck "* deck stop always\n.nodeset v(a)=1\n*@start .nodeset v(b)=1\n.end\n"
    with_fake_ngspice $folder {
        catch {bench::ngspice $deck} message
    }
    list [string match {bench: ngspice failed on *Timestep too small*} $message] [file exists [file join $folder t.fallback1.log]]
} -result {1 0}

test fallback-3 {falling back from every start fails, and says that the last run stopped} -body {
    set folder [makeDirectory fallback_3]
    set deck [file join $folder t.sp]
    bench::spit $deck "* deck\n.end\n"
    with_fake_ngspice $folder {
        bench::ngspice $deck
    }
} -returnCodes error -match glob -result {bench: the operating point of *t.sp fell back to a transient one, and the last run stopped: bench: ngspice failed on *Timestep too small*}

# a small Tcl script as a command: it sleeps for ms milliseconds, prints
# its text and exits with code
proc sleeper {folder name ms text code} {
    set script [file join $folder $name.tcl]
    bench::spit $script "after $ms\nputs {$text}\nexit $code\n"
    return [list [info nameofexecutable] $script]
}

test side-1 {commands side by side give their outputs in the order they were given, not the order they ended} -body {
    set folder [makeDirectory side_1]
    set slow [bench::start {*}[sleeper $folder slow 400 first 0]]
    set fast [bench::start {*}[sleeper $folder fast 10 second 0]]
    lmap output [bench::finish [list $slow $fast]] {string trim $output}
} -result {first second}

test side-2 {a command that fails is named with its output, and the others are still waited for} -body {
    set folder [makeDirectory side_2]
    set bad [bench::start {*}[sleeper $folder bad 10 broken 1]]
    set late [bench::start {*}[sleeper $folder late 300 done 0]]
    catch {bench::finish [list $bad $late]} message
    list [string match {bench: *bad.tcl failed: broken} $message] [array size bench::gathered]
} -result {1 0}

test side-3 {a deck run in a process of its own goes through bench::ngspice and its other starts} -body {
    set folder [makeDirectory side_3]
    set deck [file join $folder t.sp]
    bench::spit $deck "* deck\n*@start .nodeset v(a)=1\n.end\n"
    with_fake_ngspice $folder {
        set outputs [bench::finish [list [bench::start {*}[bench::deck_command $deck]]]]
    }
    list [llength $outputs] [string trim [lindex $outputs 0]] [file exists [file join $folder t.fallback1.log]]
} -result {1 {} 1}

test side-4 {a deck that fails in its own process fails the bench with bench::ngspice's error} -body {
    set folder [makeDirectory side_4]
    set deck [file join $folder t.sp]
    bench::spit $deck "* deck\n.end\n"
    with_fake_ngspice $folder {
        catch {bench::finish [list [bench::start {*}[bench::deck_command $deck]]]} message
    }
    string match {bench: *deck.tcl *t.sp failed: bench: the operating point of *t.sp fell back to a transient one*} $message
} -result 1

cleanupTests
