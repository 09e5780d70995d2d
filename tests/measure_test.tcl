package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc clock_edges {count period {start 0.0}} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {lappend edges [expr {$start + $k * $period}]}
    return $edges
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# crossings
test crossing-rise {a ramp crosses its middle once, at the interpolated time} {
    measure::crossings {0 1e-12 2e-12} {0.0 0.2 0.7} 0.35 rise
} {1.3e-12}
test crossing-fall-ignored {a rising edge is not a fall} {
    measure::crossings {0 1e-12 2e-12} {0.0 0.2 0.7} 0.35 fall
} {}
test crossing-fall {a falling edge is found} {
    set times [measure::crossings {0 1e-12 2e-12} {0.7 0.5 0.0} 0.35 fall]
    close_to [lindex $times 0] 1.3e-12 1e-18
} 1
test crossing-bad-direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

# placement
test placement-late {a strobe 3 ps late reads +3 ps} {
    set clocks [clock_edges 10 500e-12]
    set strobes {}
    foreach clock [lrange $clocks 0 7] {lappend strobes [expr {$clock + 540e-12 + 3e-12}]}
    set errors [measure::placement_errors $clocks $strobes 540e-12]
    close_to [measure::mean [measure::errors_between $errors 0 1]] 3e-12 1e-16
} 1
test placement-early {a strobe 6 ps early reads -6 ps, not +6 or -3} {
    set clocks [clock_edges 10 500e-12]
    set strobes {}
    foreach clock [lrange $clocks 0 7] {lappend strobes [expr {$clock + 540e-12 - 6e-12}]}
    set errors [measure::placement_errors $clocks $strobes 540e-12]
    close_to [measure::mean [measure::errors_between $errors 0 1]] -6e-12 1e-16
} 1

# counting
test count-clean {one strobe a clock gives no count error} {
    set clocks [clock_edges 40 500e-12]
    set strobes {}
    foreach clock [lrange $clocks 0 37] {lappend strobes [expr {$clock + 540e-12}]}
    measure::count_error $clocks $strobes 540e-12 500e-12 2e-9 15e-9
} 0
test count-missing {a missing strobe edge counts one} {
    set clocks [clock_edges 40 500e-12]
    set strobes {}
    foreach clock [lrange $clocks 0 37] {lappend strobes [expr {$clock + 540e-12}]}
    set strobes [lreplace $strobes 10 10]
    measure::count_error $clocks $strobes 540e-12 500e-12 2e-9 15e-9
} 1
test count-slipped {a strobe a period late on every edge counts as slipped only where it lost its pair} {
    set clocks [clock_edges 40 500e-12]
    set strobes {}
    foreach clock [lrange $clocks 0 37] {lappend strobes [expr {$clock + 540e-12 + 200e-12}]}
    expr {[measure::count_error $clocks $strobes 540e-12 500e-12 2e-9 15e-9] > 0}
} 1

# correction sign
proc decaying {start rate count period} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [list [expr {$k * $period}] [expr {$start * pow(1.0 - $rate, $k)}]]
    }
    return $errors
}
test sign-decay {a shrinking error corrects} {
    measure::correction_sign [decaying 20e-12 0.003 200 500e-12] {0 10e-9} {90e-9 100e-9}
} 1
test sign-growth {a growing error is the wrong sign} {
    measure::correction_sign [decaying 20e-12 -0.003 200 500e-12] {0 10e-9} {90e-9 100e-9}
} -1
test sign-negative-decay {a shrinking negative error corrects} {
    measure::correction_sign [decaying -20e-12 0.003 200 500e-12] {0 10e-9} {90e-9 100e-9}
} 1

# duty
test duty-known {a 40 % waveform reads 40 %} {
    set rises [clock_edges 10 500e-12]
    set falls {}
    foreach rise $rises {lappend falls [expr {$rise + 200e-12}]}
    lassign [measure::duty_range $rises $falls 0 5e-9] least greatest
    list [close_to $least 40.0 1e-9] [close_to $greatest 40.0 1e-9]
} {1 1}
test duty-worst-both-orders {the least and greatest duty are found wherever they stand} {
    set rises [clock_edges 6 500e-12]
    set first {}; set second {}
    foreach rise $rises width {230e-12 270e-12 250e-12 250e-12 250e-12 250e-12} {lappend first [expr {$rise + $width}]}
    foreach rise $rises width {270e-12 230e-12 250e-12 250e-12 250e-12 250e-12} {lappend second [expr {$rise + $width}]}
    set one [measure::duty_range $rises $first 0 5e-9]
    set two [measure::duty_range $rises $second 0 5e-9]
    list [close_to [lindex $one 0] 46.0 1e-9] [close_to [lindex $one 1] 54.0 1e-9] \
         [close_to [lindex $two 0] 46.0 1e-9] [close_to [lindex $two 1] 54.0 1e-9]
} {1 1 1 1}
test duty-no-fall {a missing fall fails} -body {
    measure::duty_range {0 500e-12 1e-9} {} 0 2e-9
} -returnCodes error -match glob -result {no edges}

# decay fit
test decay-known {a known decay rate is recovered} {
    close_to [measure::decay_per_cycle [decaying 20e-12 0.004 200 500e-12] 500e-12] 0.004 4e-5
} 1
test decay-twice {twice the rate reads twice} {
    close_to [measure::decay_per_cycle [decaying 20e-12 0.008 200 500e-12] 500e-12] 0.008 8e-5
} 1

# settled error
proc settling {settled amount rate stop {ripple 0.0}} {
    set errors {}
    set sign 1
    for {set time 20e-9} {$time <= $stop} {set time [expr {$time + 500e-12}]} {
        set sign [expr {-$sign}]
        lappend errors [list $time [expr {$settled + $amount * exp(-$rate * ($time - 20e-9)) + $sign * $ripple}]]
    }
    return $errors
}
test settled-known {a known asymptote is recovered from 0.8 time constants at the loop's rate} {
    lassign [measure::settled_fit [settling 1.1e-12 2e-12 4.2e6 200e-9] 4.2e6] settled amount
    list [close_to $settled 1.1e-12 0.01e-12] [close_to $amount 2e-12 0.02e-12]
} {1 1}
test settled-double-rate {twice the loop's rate reads the asymptote far off} {
    lassign [measure::settled_fit [settling 1.1e-12 2e-12 4.2e6 200e-9] 8.4e6] settled
    expr {abs($settled - 1.1e-12) > 0.3e-12}
} 1
test settled-sign {an asymptote below zero approached from above keeps its sign} {
    lassign [measure::settled_fit [settling -0.8e-12 2e-12 4.2e6 200e-9] 4.2e6] settled
    close_to $settled -0.8e-12 0.01e-12
} 1
test settled-ripple {a pattern ripple of 0.5 ps moves the asymptote little} {
    lassign [measure::settled_fit [settling 0.6e-12 2e-12 4.2e6 200e-9 0.5e-12] 4.2e6] settled
    close_to $settled 0.6e-12 0.05e-12
} 1
test settled-short {a run under half a time constant fails} -body {
    measure::settled_fit [settling 1e-12 2e-12 1e6 200e-9] 1e6
} -returnCodes error -match glob -result {the run covers * time constants, under a half}
test settled-rate {a missing or negative rate fails} -body {
    list [catch {measure::settled_fit [settling 1e-12 2e-12 4.2e6 200e-9] {}} first] $first \
        [catch {measure::settled_fit [settling 1e-12 2e-12 4.2e6 200e-9] -4.2e6} second] $second
} -result {1 {the decay rate '' is not a positive number} 1 {the decay rate '-4.2e6' is not a positive number}}
test settled-few {too few edges fail} -body {
    measure::settled_fit {{0 1e-12} {1e-9 1e-12}} 4.2e6
} -returnCodes error -result {too few edges to fit a settled error}
test settled-garbled {a garbled pair fails} -body {
    measure::settled_fit [lreplace [settling 1e-12 2e-12 4.2e6 200e-9] 3 3 {2.1e-8 oops}] 4.2e6
} -returnCodes error -match glob -result {garbled pair*}

# reset delay
proc pulses {count period start width} {
    set rises {}; set falls {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rises [expr {$start + $k * $period}]
        lappend falls [expr {$start + $k * $period + $width}]
    }
    return [list $rises $falls]
}
test pulses-up-first {up 20 ps ahead of down: the shorter pulse is down's 22 ps, not up's 42 ps} {
    lassign [pulses 6 500e-12 100e-12 42e-12] up_rises up_falls
    lassign [pulses 6 500e-12 120e-12 22e-12] down_rises down_falls
    close_to [measure::mean [measure::shorter_pulses $up_rises $up_falls $down_rises $down_falls 500e-12]] 22e-12 1e-16
} 1
test pulses-down-first {down ahead of up: the shorter is up's} {
    lassign [pulses 6 500e-12 130e-12 21e-12] up_rises up_falls
    lassign [pulses 6 500e-12 100e-12 51e-12] down_rises down_falls
    close_to [measure::mean [measure::shorter_pulses $up_rises $up_falls $down_rises $down_falls 500e-12]] 21e-12 1e-16
} 1
test pulses-none {no down pulse anywhere near fails} -body {
    lassign [pulses 4 500e-12 100e-12 22e-12] up_rises up_falls
    measure::shorter_pulses $up_rises $up_falls {5e-9} {5.02e-9} 500e-12
} -returnCodes error -result {no up and down pulses pair up}

# tables
set folder [makeDirectory measure_tables]
proc write_table {name lines} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
test table-read {a wrdata table is read by name} {
    dict get [measure::read_table [write_table good.txt {{ time v(clk) v(strobe)} { 0.0 0.0 0.7} { 1e-12 0.7 0.0}}]] v(strobe)
} {0.7 0.0}
test table-garbled {a table with a word in place of a number fails} -body {
    measure::read_table [write_table garbled.txt {{ time v(clk)} { 0.0 0.0} { 1e-12 nan-ish}}]
} -returnCodes error -match glob -result {*not a number}
test table-short-line {a table with a missing field fails} -body {
    measure::read_table [write_table short.txt {{ time v(clk) v(strobe)} { 0.0 0.0} { 1e-12 0.7 0.1}}]
} -returnCodes error -match glob -result {*has 2 fields*}
test table-missing {a missing table fails} -body {
    measure::read_table [file join $folder absent.txt]
} -returnCodes error -match glob -result {couldn't open*}
test mean-empty {the mean of nothing fails} -body {
    measure::mean {}
} -returnCodes error -result {mean of no values}

removeDirectory measure_tables
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
