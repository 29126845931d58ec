package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] run.tcl]

test summary-known "summary line with a known answer" -body {
  parse_summary "FAIL bits\n93 passed, 2 failed\n"
} -result {93 2}

test summary-order "passed and failed are not swapped" -body {
  list [parse_summary "5 passed, 3 failed"] [parse_summary "3 passed, 5 failed"]
} -result {{5 3} {3 5}}

test summary-garbled "garbled summary line fails" -body {
  parse_summary "93 passed 0 failed"
} -returnCodes error -match glob -result "no summary line*"

test summary-not-last "summary line followed by other output fails" -body {
  parse_summary "93 passed, 0 failed\nFATAL: watchdog"
} -returnCodes error -match glob -result "no summary line*"

test summary-empty "empty output fails" -body {
  parse_summary ""
} -returnCodes error -match glob -result "no summary line*"

test summary-no-checks "a bench with no checks fails" -body {
  parse_summary "0 passed, 0 failed"
} -returnCodes error -match glob -result "*no checks"

test figure-known "figure with a known answer" -body {
  parse_figure "reset_unknowns = 12\n367 passed, 0 failed" reset_unknowns
} -result 12

test figure-missing "missing figure fails" -body {
  parse_figure "367 passed, 0 failed" reset_unknowns
} -returnCodes error -match glob -result "no line*"

test bench-missing "missing bench file fails and names the file" -body {
  run_bench [file join [temporaryDirectory] absent_tb.vvp]
} -returnCodes error -match glob -result "missing file *absent_tb.vvp"

test source-missing "missing source fails and names the file" -body {
  compile_bench top [list [file join [temporaryDirectory] absent.sv]] \
      [file join [temporaryDirectory] absent.vvp]
} -returnCodes error -match glob -result "missing file *absent.sv"

set cases [file join $root tests cases logic]

proc case_bench {top {defines {}}} {
  return [list $top [list [file join $::cases $top.sv]] $defines]
}

test suite-known "checks, failures and unknowns of a suite with a known answer" -body {
  run_suite [file join [temporaryDirectory] suite] \
      [list [case_bench failing_tb] [case_bench dw_correlator_reset_tb]]
} -output "failing_tb: FAIL planted check\nfailing_tb: 3 passed, 1 failed\n*" -match glob -result {11 3 2}

test suite-defines "a define reaches the compiler" -body {
  run_suite [file join [temporaryDirectory] suite] \
      [list [case_bench defined_tb CHAIN_MODEL] [case_bench dw_correlator_reset_tb]]
} -output * -match glob -result {8 2 2}

test suite-undefined "the same bench fails without its define" -body {
  run_suite [file join [temporaryDirectory] suite] \
      [list [case_bench defined_tb] [case_bench dw_correlator_reset_tb]]
} -output * -match glob -result {8 3 2}

test suite-crash "a bench that stops with no failed check fails" -body {
  run_suite [file join [temporaryDirectory] suite] \
      [list [case_bench crashing_tb] [case_bench dw_correlator_reset_tb]]
} -returnCodes error -match glob -result "*crashing_tb.vvp exited with 1 but reports 0 failures"

test suite-no-reset "a suite without the reset bench fails" -body {
  run_suite [file join [temporaryDirectory] suite] [list [case_bench failing_tb]]
} -output * -match glob -returnCodes error -result "no reset bench in the suite"

test suite-model "the model's bench compiles the model with its define" -body {
  lindex [correlator_benches 1] 0
} -result {dw_correlator_tb {rtl/dw_correlator.sv rtl/dw_clock_gate.sv rtl/tb/dw_correlator_tb.sv model/dw_chain.sv} CHAIN_MODEL}

file delete -force [file join [temporaryDirectory] suite]

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
