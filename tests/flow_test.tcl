package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. flow flow.tcl]

set folder [makeDirectory flow_reports]

proc report {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set sdc_lines {
    "create_clock -name clk4 -period 1666.7000 \[get_ports {clk4}\]"
    "create_clock -name pclk -period 5000.0000 \[get_ports {pclk}\]"
    "set_timing_derate -early 0.9500"
    "set_timing_derate -late 1.0500"
}
set corners_lines {
    "slow setup -96.5800 ps"
    "slow hold 22.3293 ps"
    "fast setup 1200.0000 ps"
    "fast hold 8.5000 ps"
}
set power_text {Clock                   Period          Waveform
----------------------------------------------------
clk4                   2000.00        0.00   1000.00
pclk                   5000.00        0.00   2500.00
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           8.7117e-05 4.5436e-07 4.4652e-08 8.7616e-05  39.8%
Combinational        5.3164e-06 6.9701e-06 2.4317e-07 1.2530e-05   5.7%
Clock                6.8735e-05 5.1330e-05 1.1068e-07 1.2017e-04  54.5%
----------------------------------------------------------------
Total                1.6117e-04 5.8754e-05 3.9850e-07 2.2032e-04 100.0%
                          73.2%      28.5%       0.2%
}
set route_text {[INFO DRT-0199]   Number of violations = 306.
[INFO DRT-0199]   Number of violations = 13.
[INFO DRT-0199]   Number of violations = 0.
}

# constraints
test constraints-known {clk4 at 1666.7 ps reads 1.6667 ns, and 0.95 and 1.05 read a 5 % derate} {
    set figures [flow::constraints [report known.sdc [join $sdc_lines \n]]]
    list [close_to [dict get $figures clock4_period_ns] 1.6667 1e-9] \
        [close_to [dict get $figures derate_pct] 5.0 1e-9]
} {1 1}
test constraints-relaxed-clock {a clk4 of 3333.4 ps reads 3.3334 ns, not the pclk's period} {
    set lines [lreplace $sdc_lines 0 0 "create_clock -name clk4 -period 3333.4000 \[get_ports {clk4}\]"]
    dict get [flow::constraints [report relaxed.sdc [join $lines \n]]] clock4_period_ns
} 3.3334
test constraints-least-early {an early derate of 0.97 against a late one of 1.05 reads 3 %} {
    set lines [lreplace $sdc_lines 2 2 "set_timing_derate -early 0.9700"]
    close_to [dict get [flow::constraints [report early.sdc [join $lines \n]]] derate_pct] 3.0 1e-9
} 1
test constraints-least-late {a late derate of 1.02 against an early one of 0.95 reads 2 %} {
    set lines [lreplace $sdc_lines 3 3 "set_timing_derate -late 1.0200"]
    close_to [dict get [flow::constraints [report late.sdc [join $lines \n]]] derate_pct] 2.0 1e-9
} 1
test constraints-least-net {a net derate of 1.01 beside a cell derate of 1.05 reads 1 %} {
    set lines [lreplace $sdc_lines 3 3 "set_timing_derate -cell_delay -late 1.0500" \
        "set_timing_derate -net_delay -late 1.0100"]
    close_to [dict get [flow::constraints [report net.sdc [join $lines \n]]] derate_pct] 1.0 1e-9
} 1
test constraints-no-late {an SDC with no late derate fails} -body {
    flow::constraints [report no_late.sdc [join [lrange $sdc_lines 0 2] \n]]
} -returnCodes error -match glob -result {*no late derate}
test constraints-no-clock {an SDC with no clk4 fails} -body {
    flow::constraints [report no_clock.sdc [join [lrange $sdc_lines 1 end] \n]]
} -returnCodes error -match glob -result {*creates no clk4}
test constraints-garbled-period {a clk4 period that is not a number fails} -body {
    set lines [lreplace $sdc_lines 0 0 "create_clock -name clk4 -period 1666,7 \[get_ports {clk4}\]"]
    flow::constraints [report garbled.sdc [join $lines \n]]
} -returnCodes error -match glob -result {*1666,7 where a number should be}
test constraints-garbled-derate {a derate that cannot be read fails} -body {
    set lines [lreplace $sdc_lines 2 2 "set_timing_derate -early"]
    flow::constraints [report garbled_derate.sdc [join $lines \n]]
} -returnCodes error -match glob -result {*derate that cannot be read*}
test constraints-missing {a missing SDC fails and names it} -body {
    flow::constraints [file join $folder absent.sdc]
} -returnCodes error -match glob -result {flow: no report *absent.sdc}

# slacks
test slacks-known {slacks in ps read in ns with their signs, each at its own corner and check} {
    set figures [flow::slacks [report corners.rpt [join $corners_lines \n]]]
    list [close_to [dict get $figures setup_slack_slow_ns] -0.09658 1e-12] \
        [close_to [dict get $figures hold_slack_slow_ns] 0.0223293 1e-12] \
        [close_to [dict get $figures setup_slack_fast_ns] 1.2 1e-12] \
        [close_to [dict get $figures hold_slack_fast_ns] 0.0085 1e-12]
} {1 1 1 1}
test slacks-order {the corners in the other order read the same} {
    set figures [flow::slacks [report reversed.rpt [join [lreverse $corners_lines] \n]]]
    list [dict get $figures setup_slack_slow_ns] [dict get $figures hold_slack_fast_ns]
} {-0.09658 0.0085}
test slacks-missing-line {a report without the fast hold slack fails} -body {
    flow::slacks [report short.rpt [join [lrange $corners_lines 0 2] \n]]
} -returnCodes error -match glob -result {*no hold slack at fast}
test slacks-twice {a corner given twice fails} -body {
    flow::slacks [report twice.rpt [join [concat $corners_lines [list "slow setup 5.0000 ps"]] \n]]
} -returnCodes error -match glob -result {*gives setup at slow twice}
test slacks-unconstrained {an unconstrained slack fails} -body {
    flow::slacks [report unconstrained.rpt [join [lreplace $corners_lines 0 0 "slow setup 1.0e30 ps"] \n]]
} -returnCodes error -match glob -result {*no constrained setup path at slow}
test slacks-garbled {a line that cannot be read fails} -body {
    flow::slacks [report garbled.rpt [join [lreplace $corners_lines 1 1 "slow hold 22.3 ns"] \n]]
} -returnCodes error -match glob -result {*cannot be read: slow hold 22.3 ns}
test slacks-not-finite {a slack of nan fails} -body {
    flow::slacks [report nan.rpt [join [lreplace $corners_lines 2 2 "fast setup nan ps"] \n]]
} -returnCodes error -match glob -result {*nan where a number should be}
test slacks-missing {a missing report fails and names it} -body {
    flow::slacks [file join $folder absent.rpt]
} -returnCodes error -match glob -result {flow: no report *absent.rpt}

# violations
test violations-last {the router's last count is taken} {
    dict get [flow::violations [report route.log $route_text]] route_violations
} 0
test violations-last-reversed {the last count is taken when it is the largest} {
    set lines [lreverse [split [string trim $route_text] \n]]
    dict get [flow::violations [report reversed.log [join $lines \n]\n]] route_violations
} 306
test violations-none {a log with no count fails} -body {
    flow::violations [report empty.log "Total wire length = 3040 um.\n"]
} -returnCodes error -match glob -result {*gives no count of violations}
test violations-garbled {a count that is not a number fails} -body {
    flow::violations [report garbled.log "\[INFO DRT-0199\]   Number of violations = many.\n"]
} -returnCodes error -match glob -result {*many where a number should be}
test violations-missing {a missing log fails and names it} -body {
    flow::violations [file join $folder absent.log]
} -returnCodes error -match glob -result {flow: no report *absent.log}

# power
test power-known {a total of 2.2032e-04 W reads 0.22032 mW, not a group's power} {
    close_to [dict get [flow::power [report power.rpt $power_text]] power_mw] 0.22032 1e-12
} 1
test power-wrong-clock {power at a clk4 of 1666.7 ps fails} -body {
    flow::power [report fast_clock.rpt [string map {"clk4                   2000.00" "clk4                   1666.70"} $power_text]]
} -returnCodes error -match glob -result {*clk4 at 1666.70 ps, not 2000}
test power-no-total {a report without its total fails} -body {
    flow::power [report no_total.rpt [join [lrange [split $power_text \n] 0 9] \n]]
} -returnCodes error -match glob -result {*has no total power}
test power-garbled {a total that is not a number fails} -body {
    flow::power [report garbled_power.rpt [string map {2.2032e-04 2.2032e-O4} $power_text]]
} -returnCodes error -match glob -result {*2.2032e-O4 where a number should be}
test power-unit {a report in another unit fails} -body {
    flow::power [report milliwatts.rpt [string map {(Watts) (mW)} $power_text]]
} -returnCodes error -match glob -result {*power in no known unit}
test power-missing {a missing report fails and names it} -body {
    flow::power [file join $folder absent_power.rpt]
} -returnCodes error -match glob -result {flow: no report *absent_power.rpt}

removeDirectory flow_reports
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
