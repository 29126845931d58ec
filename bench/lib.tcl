# Helpers shared by the command benches: the corner's header, ngspice runs
# and the figures they print.

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc bench::slurp {path} {
    if {![file readable $path]} {
        error "bench: cannot read $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc bench::spit {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# the corner's header and the stage benches' gmin, with temperature and
# supplies replaced where asked; the trim runs at 27 C and 2.8 V whatever the
# corner
proc bench::header {args} {
    variable root
    set text [slurp [env SIGNOFF_HEADER]]
    set lines {}
    foreach line [split $text \n] {
        if {[dict exists $args temp] && [regexp -nocase {^\s*\.temp\s} $line]} {
            continue
        }
        if {[dict exists $args vdd] && [regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            continue
        }
        if {[dict exists $args vlogic] && [regexp -nocase {^\s*\.param\s+vlogic\s*=} $line]} {
            continue
        }
        lappend lines $line
    }
    if {[dict exists $args temp]} {
        lappend lines ".temp [dict get $args temp]"
    }
    foreach name {vdd vlogic} {
        if {[dict exists $args $name]} {
            lappend lines ".param $name=[dict get $args $name]"
        }
    }
    lappend lines ".include [file join $root bench gmin.inc]"
    return [join $lines \n]\n
}

# the deck and every project file that it includes, as one text
proc bench::deck_text {deck {seen {}}} {
    set text [slurp $deck]
    foreach {- path} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} $text] {
        if {[file pathtype $path] ne "absolute"} {
            set path [file join [file dirname $deck] $path]
        }
        set path [file normalize $path]
        if {[string match "*/libs.tech/*" $path] || $path in $seen} {
            continue
        }
        lappend seen $path
        append text \n [deck_text $path $seen]
    }
    return $text
}

# A deck that holds dw_feedback must also hold the junctions on INP and INN
# (dw_junctions, from the kit's dpantenna at the drawn size) and a gmin far
# below their leakage. Returns what is missing, one message an item.
proc bench::junction_faults {text} {
    if {![regexp -nocase -line {^\s*x\S*\s.*\sdw_feedback\s*$} $text]} {
        return {}
    }
    set faults {}
    if {![regexp -nocase -line {^\s*x\S*\s.*\sdw_junctions\s*$} $text]} {
        lappend faults "no instance of dw_junctions beside dw_feedback"
    }
    if {![regexp -nocase {\n\s*\.subckt\s+dw_junctions\s[^\n]*\n(.*?)\n\s*\.ends} "\n$text" -> body]} {
        lappend faults "no definition of dw_junctions"
    } elseif {![regexp -nocase -line {^\s*x\S*\s.*\sdpantenna(\s|$)} $body]} {
        lappend faults "no junction model (dpantenna) in dw_junctions"
    } else {
        foreach line [regexp -all -inline -nocase -line {^\s*x\S*\s.*\sdpantenna(?:\s.*)?$} $body] {
            if {![regexp -nocase {\sl\s*=\s*\S} $line] || ![regexp -nocase {\sw\s*=\s*\S} $line]} {
                lappend faults "no drawn area (l and w) on '[string trim $line]'"
            }
        }
    }
    set gmin {}
    foreach {- value} [regexp -all -inline -nocase -line {^\s*\.options?\s.*\mgmin\s*=\s*(\S+)} $text] {
        set gmin $value
    }
    if {$gmin eq ""} {
        lappend faults "no gmin setting"
    } elseif {![string is double -strict $gmin] || $gmin > 1e-15} {
        lappend faults "gmin = $gmin, not far below the junctions' leakage (1e-15 at most)"
    }
    return $faults
}

# one ngspice run of a deck; any error line, a missing log or no analysis
# fails
proc bench::run_deck {deck} {
    set faults [junction_faults [deck_text $deck]]
    if {[llength $faults]} {
        error "bench: $deck: [join $faults {; }]"
    }
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        if {![file exists $log]} {
            error "bench: ngspice did not run on $deck: $message"
        }
    }
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|[Tt]imestep too small|simulation\(s\) aborted|Unable to open} $line]} {
            error "bench: ngspice failed on $deck: [string trim $line] (see $log)"
        }
    }
    if {![regexp {Doing analysis at TEMP|No\. of Data Rows} $text]} {
        error "bench: ngspice ran no analysis on $deck (see $log)"
    }
    return $text
}

# A failed operating point silently becomes a transient one, which may start
# the chain from a wrong state, so it fails the run. Before that, a deck that
# fell back is run again from each other Newton start that it names in a
# "*@start .nodeset ..." comment (bench::held_latches writes them): a
# nodeset is only a first guess, so what converges is the circuit's own
# operating point. A run that fell back is void whatever followed, so one
# that also stopped (on its time step, say) is run again from the next start
# too; a run that stopped without falling back fails at once. The log of
# each run that fell back is kept as DECK.fallbackN.log, and the deck is left
# with the start that converged.
proc bench::ngspice {deck} {
    set original [slurp $deck]
    set starts [regexp -all -inline -line {^\*@start .*$} $original]
    set log [file rootname $deck].log
    set tried 0
    while 1 {
        file delete $log
        set failed [catch {run_deck $deck} text options]
        set fell_back [expr {[file exists $log] && [regexp {Transient op started} [slurp $log]]}]
        if {!$fell_back} {
            if {$failed} {
                return -options $options $text
            }
            return $text
        }
        if {$tried >= [llength $starts]} {
            break
        }
        incr tried
        file rename -force $log [file rootname $deck].fallback$tried.log
        spit $deck [with_start $original $tried]
    }
    set stopped [expr {$failed ? ", and the last run stopped: $text" : ""}]
    if {$tried} {
        error "bench: the operating point of $deck fell back to a transient one from every start, $tried more tried$stopped (see $log)"
    }
    error "bench: the operating point of $deck fell back to a transient one$stopped (see $log)"
}

# Commands side by side, each a process of its own whose output (standard
# error too) is gathered while the bench goes on. bench::start starts one
# and returns its handle. bench::finish waits for every handle that it is
# given, even after one has failed, so that no run is left behind, and
# returns their outputs in the same order; a command that exited other than
# 0 makes it raise one error that names each such command with its output.
namespace eval bench {
    variable gathered
    array set gathered {}
    variable ended
    array set ended {}
}

proc bench::start {args} {
    variable gathered
    if {![llength $args]} {
        error "bench: start needs a command"
    }
    set channel [open |[concat $args [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set gathered($channel) ""
    fileevent $channel readable [list bench::gather $channel]
    return [list $channel $args]
}

proc bench::gather {channel} {
    variable gathered
    variable ended
    append gathered($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ended($channel) 1
    }
}

proc bench::finish {handles} {
    variable gathered
    variable ended
    set outputs {}
    set failures {}
    foreach handle $handles {
        lassign $handle channel command
        while {![info exists ended($channel)]} {
            vwait [namespace current]::ended($channel)
        }
        fconfigure $channel -blocking 1
        set output $gathered($channel)
        set failed [catch {close $channel} message]
        unset gathered($channel) ended($channel)
        if {$failed} {
            set said [string trim $output]
            if {$said eq ""} {
                set said $message
            }
            lappend failures "[join $command] failed: $said"
        }
        lappend outputs $output
    }
    if {[llength $failures]} {
        error "bench: [join $failures "; "]"
    }
    return $outputs
}

# the command that runs one deck through bench::ngspice in a process of its
# own, for bench::start
proc bench::deck_command {deck} {
    variable root
    return [list [info nameofexecutable] [file join $root bench deck.tcl] $deck]
}

# a deck's text with its Nth "*@start" comment made a line of the deck, the
# others left as comments
proc bench::with_start {text number} {
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines {^\*@start }]
    if {$number < 1 || $number > [llength $starts]} {
        error "bench: the deck has no start $number"
    }
    set index [lindex $starts $number-1]
    lset lines $index [string range [lindex $lines $index] 8 end]
    return [join $lines \n]
}

# the last point of an ascii raw file that ngspice wrote, as a dict of
# variable name and value
proc bench::raw_last {raw} {
    set text [slurp $raw]
    set first [string first "\nVariables:\n" $text]
    set middle [string first "\nValues:\n" $text]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || $first < 0 || $middle < $first} {
        error "bench: cannot read the variables of $raw"
    }
    set header [string range $text [expr {$first + 12}] $middle]
    set values [string range $text [expr {$middle + 9}] end]
    set names {}
    foreach line [split [string trim $header] \n] {
        lappend names [lindex $line 1]
    }
    set numbers {}
    foreach line [split [string trim $values] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set field [lindex $line end]
        if {![string is double -strict $field]} {
            error "bench: '[string trim $line]' in $raw is not a value"
        }
        lappend numbers $field
    }
    if {[llength $names] != $count || [llength $numbers] < $count || [llength $numbers] % $count} {
        error "bench: $raw holds [llength $numbers] values of $count variables"
    }
    set point {}
    foreach name $names value [lrange $numbers end-[expr {$count - 1}] end] {
        dict set point $name $value
    }
    return $point
}

# a figure that a meas or print wrote as name = number
proc bench::value {text name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*($number)(\\s|\$)" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "bench: no value of $name in the ngspice log"
    }
    return $found
}

# trim bits as .param lines at logic levels
proc bench::trim_params {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines ".param trim$bit=[expr {($code >> $bit) & 1}]"
    }
    return [join $lines \n]\n
}

# number of crossings of a level in a wave of time value pairs
proc bench::count_edges {wave level} {
    if {[llength $wave] < 4} {
        error "bench: a wave of fewer than two samples has no edges"
    }
    set edges 0
    set above [expr {[lindex $wave 1] >= $level}]
    foreach {time value} $wave {
        set now [expr {$value >= $level}]
        if {$now != $above} {
            incr edges
            set above $now
        }
    }
    return $edges
}

# the macro from the cells, the L-match and a terminated source, as deck lines
proc bench::macro {} {
    variable root
    set text ".include [file join $root cells dw_analog.spice]\n"
    append text ".include [file join $root bench lmatch.inc]\n"
    append text "vbat_dc vbat_dc 0 {vdd}\n"
    append text "vddl vddl 0 {vlogic}\n"
    append text "xa vbat 0 vddl rfin t0 t1 t2 t3 t4 rx_n dw_analog\n"
    append text "lcoil src coil {lmatch_l}\nrcoil coil rfin {lmatch_r}\ncmatch rfin 0 {lmatch_c}\n"
    append text [held_latches xa.]
    append text [trim_pins]
    return $text
}

# trim pins t0 to t4 from the 1.2 V rail through a driver's resistance, at
# the levels of the trim$bit parameters
proc bench::trim_pins {} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vtr$bit tr$bit 0 {vlogic * trim$bit}\nrtr$bit tr$bit t$bit 1k\n"
    }
    return $text
}

# the head of a deck of the whole chain at the corner, trimmed to code
proc bench::chain_deck {title code} {
    set text "* $title, trim code $code\n"
    append text [header]
    append text ".include [env SIGNOFF_NETLIST]\n"
    append text [trim_params $code]
    append text [macro]
    return $text
}

# a parameter that the corner's header sets, such as vlogic
proc bench::corner_param {name} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found {}
    foreach line [split [slurp [env SIGNOFF_HEADER]] \n] {
        regexp -nocase "^\\s*\\.param\\s+$name\\s*=\\s*($number)\\s*\$" $line -> found
    }
    if {$found eq ""} {
        error "bench: the corner's header sets no $name"
    }
    return $found
}

# the correlator through d_cosim, its clock and reset, as deck lines; code
# is the 8-bit code on the pins, rx_n the node it reads
proc bench::correlator {code} {
    set text "vclk clk_src 0 pulse(0 {vlogic} 0.3u 5n 5n 620n 1.25u)\nrclk clk_src clk 1k\ncclk clk 0 20f\n"
    append text "vrst rst_n 0 pwl(0 0 2u 0 2.01u {vlogic})\n"
    append text "crx rx_n 0 10f\n"
    set pins {}
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        lappend pins [expr {($code >> $bit) & 1 ? "vddl" : "0"}]
    }
    append text ".model to_logic adc_bridge in_low={0.5*vlogic} in_high={0.5*vlogic}\n"
    append text ".model to_number dac_bridge out_low=0 out_high=1\n"
    append text ".model correlator d_cosim simulation=\"ivlng\" sim_args=\[\"[file join [env SIGNOFF_DIR] dw_correlator.vvp]\"\]\n"
    append text "ain \[clk rst_n rx_n $pins\] \[d_clk d_rst_n d_rx_n d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0\] to_logic\n"
    append text "acorr \[d_clk d_rst_n d_rx_n d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0\] "
    append text "\[d_wake d_strobe d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0\] correlator\n"
    append text "aout \[d_wake d_strobe d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0\] "
    append text "\[wake_out strobe_out b7 b6 b5 b4 b3 b2 b1 b0\] to_number\n"
    return $text
}

# the compiled correlator for d_cosim, linked into the run folder because
# ngspice lowers the case of sim_args paths
proc bench::link_correlator {} {
    variable root
    set vvp [file join $root build rtl dw_correlator.vvp]
    if {![file exists $vvp]} {
        error "bench: $vvp is missing; run make first"
    }
    set link [file join [env SIGNOFF_DIR] dw_correlator.vvp]
    file delete $link
    file link -symbolic $link $vvp
}

# the bits that the correlator strobed, read at each falling edge of
# bit_strobe, from two waves sampled together
proc bench::strobed_bits {strobe bit} {
    if {[llength $strobe] != [llength $bit] || [llength $strobe] < 4} {
        error "bench: the strobe and bit waves do not match"
    }
    set decided {}
    set high 0
    foreach {time level} $strobe {- value} $bit {
        if {$level >= 0.5} {
            set high 1
            set held $value
        } elseif {$high} {
            set high 0
            lappend decided [expr {$held >= 0.5}]
        }
    }
    return $decided
}

# .ic lines that hold READY low and every latch of the analog chain in its
# state for the operating point; the transient releases them at t = 0.
# VBF, the reservoir of READY's last stage, starts charged as after a
# power-up: the held READY drags it to ground in the operating point, and
# READY would then rise over about 4 us at t = 0 instead of its own 2 ns.
# The timer's node RT and the node RX above it start at the cell, as once the
# timer has run: behind the timer's two weak channels, Newton did not find
# them at slow_cold in the ripple bench's chain from any start.
# Three more Newton starts follow as "*@start" comments for bench::ngspice:
# the reference running and its timer expired, then also the stage's nodes
# at VREF's level, then also the bias of the timer's first stage. With the
# hold switches in series pairs the held stage fell back from the all-zero
# start at about one trim code in ten; the single switches that replaced
# them solved every code at tt and slow_cold from it, and the other starts
# stay as further chances (failure note on the trim operating point). With
# the hold resistance the model bench's supply deck at slow_cold solved
# only from the first and the third.
proc bench::held_latches {prefix} {
    set text ".ic v(${prefix}ready)=0 v(${prefix}xref.vbf)={vdd} v(${prefix}xref.rt)={vdd} v(${prefix}xref.rx)={vdd} v(${prefix}xcmp.nh)=0 v(${prefix}xcmp.nxb)={vdd}\n"
    set core "v(${prefix}bp)={vdd-0.75} v(${prefix}bn)=0.6 v(${prefix}vref)=0.9 v(${prefix}xref.rt)={vdd} v(${prefix}xref.rx)={vdd}"
    set stage "v(${prefix}inn)=0.9 v(${prefix}inp)=0.9 v(${prefix}amp)=0.9 v(${prefix}xfb.hn)=0.9 v(${prefix}xfb.hm)=0.9"
    append text "*@start .nodeset $core\n"
    append text "*@start .nodeset $core $stage\n"
    append text "*@start .nodeset $core v(${prefix}xref.bpr)={vdd-0.6} $stage\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text ".ic v(${prefix}xth.s$bit)={vdd*trim$bit} v(${prefix}xth.sb$bit)={vdd*(1-trim$bit)}\n"
    }
    return $text
}
