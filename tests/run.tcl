# Runs every test of the project and sums their result lines.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build/tests

set suites {
    measure {tclsh tests/measure_test.tcl}
    blocks {tclsh tests/blocks_test.tcl}
    noise {tclsh tests/noise_test.tcl}
    mismatch {tclsh tests/mismatch_test.tcl}
    mismatch_bench {tclsh tests/mismatch_bench_test.tcl}
    model {.venv/bin/python -m unittest discover -s tests/model -t .}
    logic_cases {.venv/bin/python tests/logic/cases_test.py}
    results {.venv/bin/python tests/results_test.py}
    flow {tclsh tests/flow_test.tcl}
    sigma_delta {sh -c {iverilog -g2012 -o build/tests/sigma_delta_test.vvp tests/rtl/sigma_delta_test.sv rtl/sigma_delta.sv && vvp -n build/tests/sigma_delta_test.vvp}}
    sigma_delta_activity {sh -c {iverilog -g2012 -o build/tests/sigma_delta_activity_test.vvp tests/rtl/sigma_delta_activity_test.sv rtl/sigma_delta.sv && vvp -n build/tests/sigma_delta_activity_test.vvp}}
}

set passed 0
set failed 0
foreach {name command} $suites {
    set status [catch {exec {*}$command 2>@1} output]
    puts $output
    set results [regexp -all -inline -line -- {^\S*:?\s*(\d+) passed, (\d+) failed$} $output]
    if {[llength $results] != 3} {
        puts "$name: no result line"
        incr failed
        continue
    }
    lassign $results -> suite_passed suite_failed
    incr passed $suite_passed
    incr failed $suite_failed
    if {$status && $suite_failed == 0} {
        puts "$name: exited with an error but counted no failure"
        incr failed
    }
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
