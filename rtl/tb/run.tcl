# tclsh rtl/tb/run.tcl [-strict], from the project's root

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc parse_summary {text} {
  set last [string trim [lindex [split [string trim $text] \n] end]]
  if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
    error "no summary line at the end of the output"
  }
  if {$passed + $failed == 0} {
    error "summary line reports no checks"
  }
  return [list $passed $failed]
}

proc parse_figure {text name} {
  if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
    error "no line '$name = N' in the output"
  }
  return $value
}

# Runs a program and returns its exit status and its merged output.
proc run_program {args} {
  set status 0
  if {[catch {exec {*}$args 2>@1} output options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
      error "[lindex $args 0] did not run: $output"
    }
    set status [lindex $code 2]
    regsub {\n?child process exited abnormally$} $output {} output
  }
  return [list $status $output]
}

proc compile_bench {top sources vvp {defines {}}} {
  foreach source $sources {
    if {![file readable $source]} {
      error "missing file $source"
    }
  }
  file delete $vvp
  set flags {}
  foreach define $defines {
    lappend flags -D$define
  }
  lassign [run_program iverilog -g2012 -Wall {*}$flags -s $top -o $vvp {*}$sources] status output
  if {$status != 0 || ![file exists $vvp]} {
    error "iverilog failed on $top:\n$output"
  }
}

# Returns the failure count of one bench and its output. A non-zero exit is
# expected only together with failures in the summary.
proc run_bench {vvp} {
  if {![file readable $vvp]} {
    error "missing file $vvp"
  }
  lassign [run_program vvp -n $vvp] status output
  lassign [parse_summary $output] passed failed
  if {($status != 0) != ($failed > 0)} {
    error "$vvp exited with $status but reports $failed failures"
  }
  return [list $failed $output]
}

# The benches as top, sources and defines. With the chain model, the main
# bench drives rx_n from the model's comparator output.
proc correlator_benches {with_model} {
  set design {rtl/dw_correlator.sv rtl/dw_clock_gate.sv}
  set sources [concat $design rtl/tb/dw_correlator_tb.sv]
  set main [list dw_correlator_tb $sources {}]
  if {$with_model} {
    set main [list dw_correlator_tb [concat $sources model/dw_chain.sv] CHAIN_MODEL]
  }
  return [list $main [list dw_correlator_reset_tb [concat $design rtl/tb/dw_correlator_reset_tb.sv] {}]]
}

# Compiles and runs each bench in build, prints its FAIL lines and summary,
# and returns the checks and failures of all and the reset bench's unknowns.
proc run_suite {build benches} {
  file mkdir $build
  set checks 0
  set failures 0
  set unknowns ""
  foreach bench $benches {
    lassign $bench top sources defines
    set vvp [file join $build $top.vvp]
    compile_bench $top $sources $vvp $defines
    lassign [run_bench $vvp] failed output
    foreach line [split $output \n] {
      if {[string match FAIL* $line]} {
        puts "$top: $line"
      }
    }
    puts "$top: [lindex [split [string trim $output] \n] end]"
    incr checks [tcl::mathop::+ {*}[parse_summary $output]]
    incr failures $failed
    if {$top eq "dw_correlator_reset_tb"} {
      set unknowns [parse_figure $output reset_unknowns]
    }
  }
  if {$unknowns eq ""} {
    error "no reset bench in the suite"
  }
  return [list $checks $failures $unknowns]
}

proc main {root strict} {
  cd $root
  lassign [run_suite build/rtl/tb [correlator_benches 0]] checks failures unknowns
  puts "failures = $failures"
  puts "reset_unknowns = $unknowns"
  if {$strict && ($failures > 0 || $unknowns > 0)} {
    exit 1
  }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  set strict [expr {"-strict" in $argv}]
  if {[catch {main $root $strict} message]} {
    puts stderr "run.tcl: $message"
    exit 2
  }
}
