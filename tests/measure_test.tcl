package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts deck.tcl]
source [file join [file dirname [info script]] .. scripts blocks_deck.tcl]
source [file join [file dirname [info script]] .. scripts blocks_measure.tcl]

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

# loop pair
proc pair_runs {settled amount half decay stop {ripple 0.0}} {
    set period 500e-12
    set target 516e-12
    set rate [expr {-log(1.0 - $decay) / $period}]
    set late {}
    set early {}
    set sign 1
    for {set k 0} {$k <= round($stop / $period)} {incr k} {
        set place [expr {$k * $period + $target}]
        set fading [expr {exp(-$rate * $k * $period)}]
        set sign [expr {-$sign}]
        set common [expr {$settled + $amount * $fading + $sign * $ripple}]
        set late_error [expr {$common + $half * $fading}]
        set early_error [expr {$common - $half * $fading}]
        lappend late [list [expr {$place + $late_error}] $late_error]
        lappend early [list [expr {$place + $early_error}] $early_error]
    }
    return [list $late $early]
}
proc pair_decay_of {late early} {
    measure::pair_decay [measure::pair_errors $late $early 500e-12] 500e-12
}
test pair-known {a pair 20 ps either side of a point 1.7 ps late gives its decay} {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 0.0027 40e-9] late early
    close_to [pair_decay_of $late $early] 0.0027 1e-6
} 1
test pair-twice {twice the decay reads twice} {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 0.0054 40e-9] late early
    close_to [pair_decay_of $late $early] 0.0054 2e-6
} 1
test pair-ripple {a pattern ripple common to both runs leaves the decay} {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 0.0027 40e-9 0.5e-12] late early
    close_to [pair_decay_of $late $early] 0.0027 1e-6
} 1
test pair-swapped {runs given the wrong way round fail} -body {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 0.0027 40e-9] late early
    pair_decay_of $early $late
} -returnCodes error -match glob -result {the late run is not behind the early run*}
test pair-growing {a half-difference that grows fails} -body {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 -0.0027 40e-9] late early
    pair_decay_of $late $early
} -returnCodes error -match glob -result {the half-difference does not decay*}
test pair-missing-edge {an edge missing from one run leaves only its own clock edge unpaired} {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 0.0027 60e-9] late early
    list [llength [measure::pair_errors $late [lreplace $early 40 40] 500e-12]] \
        [llength [measure::pair_errors [lreplace $late 40 40] $early 500e-12]] [llength $late]
} {120 120 121}
test pair-empty {a run with no edges fails} -body {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 0.0027 60e-9] late early
    measure::pair_errors $late {} 500e-12
} -returnCodes error -result {the early run has no edges}
test pair-garbled {a garbled edge fails} -body {
    lassign [pair_runs 1.7e-12 -1.7e-12 20e-12 0.0027 60e-9] late early
    measure::pair_errors [lreplace $late 3 3 {2.1e-9 oops}] $early 500e-12
} -returnCodes error -result {garbled pair '2.1e-9 oops' in the late run}
test pair-few {too few paired edges fail} -body {
    measure::pair_decay {{0 1e-11 1e-12} {5e-10 1e-11 1e-12}} 500e-12
} -returnCodes error -result {too few paired edges to fit}
test pair-count-both-orders {count errors of both runs add, whichever run has them} {
    list [measure::pair_count 0 2] [measure::pair_count 2 0] [measure::pair_count 1 1] [measure::pair_count 0 0]
} {2 2 2 0}
test pair-sign-both-orders {the pair's sign is its worse run's, in either order} {
    list [measure::pair_sign 1 -1] [measure::pair_sign -1 1] [measure::pair_sign 1 0] [measure::pair_sign 0 1] [measure::pair_sign 1 1]
} {-1 -1 0 0 1}
test pair-duty-both-orders {the pair's duty spans both runs, in either order} {
    list [measure::pair_duty {46.0 51.0} {48.0 54.0}] [measure::pair_duty {48.0 54.0} {46.0 51.0}]
} {{46.0 54.0} {46.0 54.0}}
test pair-garbled-figures {a garbled count, sign or duty fails} -body {
    list [catch {measure::pair_count 0 -1} first] $first [catch {measure::pair_sign 1 up} second] $second \
        [catch {measure::pair_duty {46.0} {48.0 54.0}} third] $third [catch {measure::pair_duty {54.0 46.0} {48.0 54.0}} fourth] $fourth
} -result {1 {count error '-1' is not a count} 1 {correction sign 'up' is not -1, 0 or 1} 1 {duty range '46.0' is not a least and a greatest} 1 {duty range '54.0 46.0' is not a least and a greatest}}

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

# paths to the PFD
proc shifted {edges by} {lmap edge $edges {expr {$edge + $by}}}
# A selector: clk to clk_mux 12 ps, TD 80 ps, the mux 15 ps more, and the select high in cycles 4 to 7 of 8.
proc selector_edges {reference_path {high_extra 0.0}} {
    set clock [clock_edges 40 500e-12 1e-9]
    set mux [shifted $clock 12e-12]
    set delayed [shifted $mux 80e-12]
    set reference {}
    foreach edge $mux index [lsearch -all $mux *] {
        set high [expr {$index % 8 >= 4}]
        lappend reference [expr {$edge + $reference_path + ($high ? 80e-12 + $high_extra : 0.0)}]
    }
    return [list $clock $mux $delayed $reference]
}
test reference-delays-known {each reference edge is read from its clock edge, less TD where the select was high} {
    lassign [selector_edges 15e-12] clock mux delayed reference
    set delays [measure::reference_delays $clock $mux $delayed $reference 80e-12 500e-12 2e-9 18e-9]
    list [llength $delays] [close_to [measure::mean [lmap pair $delays {lindex $pair 0}]] 27e-12 1e-18] \
        [lmap pair [lrange $delays 0 7] {lindex $pair 1}]
} {32 1 {0 0 1 1 1 1 0 0}}
test reference-delays-select-shift {a reference 2 ps later through the delayed input moves the mean by half of it at half the cycles} {
    lassign [selector_edges 15e-12 2e-12] clock mux delayed reference
    close_to [measure::mean [lmap pair [measure::reference_delays $clock $mux $delayed $reference 80e-12 500e-12 5e-9 21e-9] {lindex $pair 0}]] 28e-12 1e-18
} 1
test reference-delays-bad-td {a TD that is not a number or over half a period fails} -body {
    lassign [selector_edges 15e-12] clock mux delayed reference
    list [catch {measure::reference_delays $clock $mux $delayed $reference 300e-12 500e-12 2e-9 18e-9} message] $message \
        [catch {measure::reference_delays $clock $mux $delayed $reference {} 500e-12 2e-9 18e-9} message] $message
} -result {1 {TD '300e-12' is not between zero and half a period} 1 {TD '' is not between zero and half a period}}
test path-offset-sign {a reference path 3 ps longer than the feedback path reads +3 ps, and the other way -3 ps} {
    lassign [selector_edges 15e-12] clock mux delayed reference
    set strobe [shifted $clock 540e-12]
    set slow [measure::path_offset $clock $mux $delayed $reference $strobe [shifted $strobe 24e-12] 80e-12 500e-12 2e-9 18e-9]
    set fast [measure::path_offset $clock $mux $delayed $reference $strobe [shifted $strobe 30e-12] 80e-12 500e-12 2e-9 18e-9]
    list [close_to [lindex $slow 0] 3e-12 1e-18] [close_to [lindex $slow 1] 27e-12 1e-18] [close_to [lindex $slow 2] 24e-12 1e-18] \
        [close_to [lindex $fast 0] -3e-12 1e-18]
} {1 1 1 1}
test path-offset-no-feedback {a feedback with no edge in the window fails} -body {
    lassign [selector_edges 15e-12] clock mux delayed reference
    measure::path_offset $clock $mux $delayed $reference [shifted $clock 540e-12] {} 80e-12 500e-12 2e-9 18e-9
} -returnCodes error -result {no target edges between 2e-09 and 1.8e-08 s}
test following-late {a target more than a period after its source fails} -body {
    measure::following_delays {0 5e-10} {1.2e-9} 500e-12 0 2e-9
} -returnCodes error -match glob -result {no edge within a period before*}
test following-first {a target before every source fails} -body {
    measure::following_delays {1e-9 1.5e-9} {0.9e-9} 500e-12 0 2e-9
} -returnCodes error -match glob -result {no edge before*}
test pfd-skew-sign {up 20 ps after ref and dn 17 ps after fbk read +3 ps, and the other way -3 ps} {
    set reference [clock_edges 20 500e-12 1e-9]
    set feedback [shifted $reference 1e-12]
    list [close_to [measure::pfd_skew $reference $feedback [shifted $reference 20e-12] [shifted $feedback 17e-12] 500e-12 0 20e-9] 3e-12 1e-18] \
        [close_to [measure::pfd_skew $reference $feedback [shifted $reference 17e-12] [shifted $feedback 20e-12] 500e-12 0 20e-9] -3e-12 1e-18]
} {1 1}

# clock periods by the divider's state
proc kicked_clock {kicks count} {
    set edges {}
    set time 1e-9
    for {set k 0} {$k < $count} {incr k} {
        lappend edges $time
        set time [expr {$time + 500e-12 + [lindex $kicks [expr {$k % 4}]]}]
    }
    return $edges
}
test phase-periods-known {each period's deviation is read by its place in groups of four, in either order} {
    set kicks {0.2e-12 -0.1e-12 0.0 -0.1e-12}
    set forward [measure::phase_periods [kicked_clock $kicks 41] 500e-12 0 1]
    set backward [measure::phase_periods [kicked_clock [lreverse $kicks] 41] 500e-12 0 1]
    list {*}[lmap value $forward expected $kicks {close_to $value $expected 1e-18}] \
        {*}[lmap value $backward expected [lreverse $kicks] {close_to $value $expected 1e-18}]
} {1 1 1 1 1 1 1 1}
test phase-periods-missing {a missing clock edge fails} -body {
    measure::phase_periods [lreplace [clock_edges 20 500e-12] 10 10] 500e-12 0 1
} -returnCodes error -match glob -result {the clock period at * is 1e-09 s, not about 5e-10 s}
test phase-periods-short {too few edges fail} -body {
    measure::phase_periods [clock_edges 6 500e-12] 500e-12 0 1
} -returnCodes error -result {fewer than two whole groups of four clock periods}

# the pump's charge runs, as tables of 1 ps steps, their edges on whole steps
proc square {step from width} {
    expr {$step >= $from && $step < $from + $width ? 0.7 : 0.0}
}
# A held vctl with a standing current and, each cycle, an up pulse and a down pulse from 100 ps after the cycle's
# start, the clock's rise, up delayed by up_delay ps and dn by down_delay ps, each ending 30 ps after the later.
proc charge_table {standing up_current down_current up_delay down_delay {cycles 8} {drop ""}} {
    set table [dict create time {} v(clk) {} i(vhold) {} v(up) {} v(dn) {}]
    set end [expr {max($up_delay, $down_delay) + 30}]
    for {set step 0} {$step <= $cycles * 500} {incr step} {
        set cycle [expr {$step / 500}]
        set start [expr {500 * $cycle + 100}]
        set up [square $step [expr {$start + $up_delay}] [expr {$end - $up_delay}]]
        set down [square $step [expr {$start + $down_delay}] [expr {$end - $down_delay}]]
        if {$cycle eq $drop} {set down 0.0}
        dict lappend table time [expr {$step * 1e-12}]
        dict lappend table v(clk) [square $step $start 250]
        dict lappend table v(up) $up
        dict lappend table v(dn) $down
        dict lappend table i(vhold) [expr {$standing + ($up > 0 ? $up_current : 0.0) - ($down > 0 ? $down_current : 0.0)}]
    }
    return $table
}
test pump-charge-known {equal pulses give the standing charge alone, and an up current 5 % above the down current 5 % of a pulse's charge} {
    lassign [measure::pump_charge [charge_table -2e-9 5e-6 5e-6 0 0] 0.35 500e-12 4] charge standing injection skew
    lassign [measure::pump_charge [charge_table -2e-9 5.25e-6 5e-6 0 0] 0.35 500e-12 4] - - unequal
    list [close_to $charge -1e-18 0.01e-18] [close_to $standing -2e-9 1e-15] [close_to $injection 0.0 0.01e-18] \
        [close_to $skew 0.0 1e-18] [close_to $unequal 7.5e-18 0.2e-18]
} {1 1 1 1 1}
test pump-charge-skew {an up rise 2 ps after the down rise reads a skew of +2 ps and 10 aC less charge, and the other way -2 ps and more} {
    lassign [measure::pump_charge [charge_table 0.0 5e-6 5e-6 2 0] 0.35 500e-12 4] - - late skew_late
    lassign [measure::pump_charge [charge_table 0.0 5e-6 5e-6 0 2] 0.35 500e-12 4] - - early skew_early
    list [close_to $skew_late 2e-12 0.01e-12] [close_to $late -10e-18 0.2e-18] [close_to $skew_early -2e-12 0.01e-12] [close_to $early 10e-18 0.2e-18]
} {1 1 1 1}
test pump-charge-missing-pulse {a cycle without its down pulse fails} -body {
    measure::pump_charge [charge_table -2e-9 5e-6 5e-6 0 0 8 3] 0.35 500e-12 4
} -returnCodes error -result {dn pulsed 3 times in 4 cycles}
test pump-charge-missing-vector {a run without the held source's current fails} -body {
    measure::pump_charge [dict remove [charge_table -2e-9 5e-6 5e-6 0 0] i(vhold)] 0.35 500e-12 4
} -returnCodes error -result {the pump's charge run has no i(vhold)}
test pump-charge-short {a run too short for its cycles fails} -body {
    measure::pump_charge [charge_table -2e-9 5e-6 5e-6 0 0 5] 0.35 500e-12 4
} -returnCodes error -result {the pump's charge run has 5 clock rises, not 7}

# A lock pattern: fbk 40 ps after each cycle's start plus an offset in whole picoseconds, ref at the start or
# 80 ps after it, and each cycle's charge as a 50 ps block of current after the later edge.
proc pattern_table {selects low high offset} {
    set table [dict create time {} i(vhold) {} v(ref) {} v(fbk) {}]
    for {set step 0} {$step <= [llength $selects] * 500 + 5} {incr step} {
        set cycle [expr {min($step / 500, [llength $selects] - 1)}]
        set start [expr {500 * $cycle + 100}]
        set select [lindex $selects $cycle]
        set charge [expr {$select ? $high : $low}]
        dict lappend table time [expr {$step * 1e-12}]
        dict lappend table v(ref) [square $step [expr {$start + $select * 80}] 250]
        dict lappend table v(fbk) [square $step [expr {$start + 40 + $offset}] 250]
        dict lappend table i(vhold) [expr {[square $step [expr {$start + 150}] 50] > 0 ? $charge / 50e-12 : 0.0}]
    }
    return $table
}
proc pattern_windows {selects} {
    lmap select $selects cycle [lsearch -all $selects *] {list [expr {500e-12 * $cycle}] $select}
}
test pattern-charge-known {the charge of each select and the feedback's offset are read, in either order of the selects} {
    set selects {0 0 1 1}
    lassign [measure::pattern_charge [pattern_table $selects 200e-18 -230e-18 2] 0.35 500e-12 [pattern_windows $selects]] low high offset
    set selects {1 1 0 0}
    lassign [measure::pattern_charge [pattern_table $selects 200e-18 -230e-18 -2] 0.35 500e-12 [pattern_windows $selects]] low2 high2 offset2
    list [close_to $low 200e-18 0.5e-18] [close_to $high -230e-18 0.5e-18] [close_to $offset 2e-12 0.01e-12] \
        [close_to $low2 200e-18 0.5e-18] [close_to $high2 -230e-18 0.5e-18] [close_to $offset2 -2e-12 0.01e-12]
} {1 1 1 1 1 1}
test pattern-charge-unequal {more windows of one select than the other fail} -body {
    set selects {0 0 1}
    measure::pattern_charge [pattern_table $selects 200e-18 -230e-18 0] 0.35 500e-12 [pattern_windows $selects]
} -returnCodes error -result {2 windows with the select low and 1 with it high}
test pattern-charge-two-edges {a window with two reference rises fails} -body {
    set selects {0 0 1 1}
    measure::pattern_charge [pattern_table $selects 200e-18 -230e-18 0] 0.35 1000e-12 {{0 0} {1e-9 1}}
} -returnCodes error -result {ref rose 2 times in the window from 0 s}
test pattern-charge-missing {a run without fbk fails} -body {
    set selects {0 1}
    measure::pattern_charge [dict remove [pattern_table $selects 200e-18 -230e-18 0] v(fbk)] 0.35 500e-12 [pattern_windows $selects]
} -returnCodes error -result {the pump's pattern run has no v(fbk)}
proc pattern_of {together up down offset} {
    set td 80e-12
    set low [expr {$together + $up * ($td / 2 + $offset)}]
    set high [expr {$together - $down * ($td / 2 - $offset)}]
    measure::pattern_terms $together $low $high $offset $td
}
test pattern-terms-known {the currents' mean and difference and the charge with fbk midway come back, for either current the larger} {
    lassign [pattern_of 1e-18 5.1e-6 4.9e-6 0.5e-12] current lock difference
    lassign [pattern_of 1e-18 4.9e-6 5.1e-6 -0.5e-12] current2 lock2 difference2
    list [close_to $current 5e-6 0.01e-6] [close_to $lock 5e-18 0.05e-18] [close_to $difference 0.2e-6 0.003e-6] \
        [close_to $current2 5e-6 0.01e-6] [close_to $lock2 -3e-18 0.05e-18] [close_to $difference2 -0.2e-6 0.003e-6]
} {1 1 1 1 1 1}
test pattern-terms-garbled {a charge that is no number, or the selects' charges in the wrong order, fail} -body {
    list [catch {measure::pattern_terms 1e-18 oops -2e-16 0 80e-12} message] $message \
        [catch {measure::pattern_terms 1e-18 -2e-16 2e-16 0 80e-12} message] $message
} -result {1 {'oops' is not a number} 1 {the charge with the select low is not above that with it high}}

# current drawn out of a held node
test drawn-current-known {a source that supplies 3 nA besides the shunt's current reads 3 nA drawn, and one that takes 3 nA reads -3 nA} {
    set times [lmap step [lsearch -all [lrepeat 1001 0] *] {expr {$step * 1e-12}}]
    set supplies [dict create time $times i(vctl_p) [lmap time $times {expr {-3e-9 - 0.4 / 1e9 + 1e-6 * sin(2 * 3.141592653589793 * $time / 500e-12)}}]]
    set takes [dict create time $times i(vctl_p) [lmap time $times {expr {3e-9 - 0.4 / 1e9}}]]
    list [close_to [measure::drawn_current $supplies i(vctl_p) 0.4 500e-12 2 1e9] 3e-9 0.01e-9] \
        [close_to [measure::drawn_current $takes i(vctl_p) 0.4 500e-12 2 1e9] -3e-9 0.01e-9]
} {1 1}
test drawn-current-missing {a run without the source's current, or shorter than its periods, fails} -body {
    set table [dict create time {0 1e-12 2e-12} i(vctl_p) {0 0 0}]
    list [catch {measure::drawn_current $table i(vctl_x) 0.4 500e-12 2 1e9} message] $message \
        [catch {measure::drawn_current $table i(vctl_p) 0.4 500e-12 2 1e9} message] $message
} -result {1 {the run has no i(vctl_x)} 1 {the run is shorter than 2 periods}}

# charge windows of a loop run
# vctl that rises by charge/C each cycle in steps just after each clock edge, with fbk offset from ref
proc loop_run {charge offset cycles} {
    set clock [clock_edges $cycles 500e-12 1e-9]
    set reference [shifted $clock 25e-12]
    set feedback [shifted $reference $offset]
    set times {}; set vctl {}
    set level 0.4
    foreach edge $clock {
        lappend times [expr {$edge + 50e-12}] $level
        set level [expr {$level + $charge / 5e-12}]
        lappend times [expr {$edge + 150e-12}] $level
    }
    set pairs $times
    set times [lmap {time value} $pairs {set time}]
    set vctl [lmap {time value} $pairs {set value}]
    return [list $clock $reference $feedback $times $vctl]
}
test charge-windows-known {each window reads the charge a cycle from vctl's rise and the feedback's offset} {
    lassign [loop_run 3e-18 2e-12 40] clock reference feedback times vctl
    set windows [measure::charge_windows $clock $reference $feedback $times $vctl 5e-12 500e-12 16 1.2e-9 30e-9]
    list [llength $windows] [close_to [lindex $windows 0 1] 2e-12 1e-18] [close_to [lindex $windows 0 2] 3e-18 1e-22] \
        [close_to [lindex $windows 1 2] 3e-18 1e-22]
} {2 1 1 1}
test charge-windows-falling {a falling vctl reads a negative charge} {
    lassign [loop_run -3e-18 -2e-12 40] clock reference feedback times vctl
    set windows [measure::charge_windows $clock $reference $feedback $times $vctl 5e-12 500e-12 16 1.2e-9 30e-9]
    list [close_to [lindex $windows 0 1] -2e-12 1e-18] [close_to [lindex $windows 0 2] -3e-18 1e-22]
} {1 1}
test charge-windows-missing-edge {a window short of a reference edge fails} -body {
    lassign [loop_run 3e-18 2e-12 40] clock reference feedback times vctl
    measure::charge_windows $clock [lreplace $reference 5 5] $feedback $times $vctl 5e-12 500e-12 16 1.2e-9 30e-9
} -returnCodes error -match glob -result {15 reference edges in a window of 16 cycles*}
test zero-charge-known {a line of 5 uA crossing zero charge at -0.3 ps comes back, in either order of the windows} {
    set windows {}
    foreach offset {-20e-12 -18e-12 -16e-12 13e-12 15e-12 17e-12} {
        lappend windows [list 0 $offset [expr {5e-6 * ($offset + 0.3e-12)}]]
    }
    set forward [measure::zero_charge $windows]
    set backward [measure::zero_charge [lreverse $windows]]
    list [close_to [lindex $forward 0] -0.3e-12 1e-18] [close_to [lindex $forward 2] 5e-6 1e-12] \
        [close_to [lindex $forward 3] 0.0 1e-24] [close_to [lindex $backward 0] -0.3e-12 1e-18]
} {1 1 1 1}
test zero-charge-one-side {windows all on one side of zero fail, as does a falling line} -body {
    list [catch {measure::zero_charge {{0 1e-12 1e-18} {0 2e-12 2e-18} {0 3e-12 3e-18}}} message] $message \
        [catch {measure::zero_charge {{0 -1e-12 1e-18} {0 2e-12 -2e-18} {0 3e-12 -3e-18}}} message] $message \
        [catch {measure::zero_charge {{0 -1e-12 oops} {0 2e-12 -2e-18} {0 3e-12 -3e-18}}} message] $message
} -result {1 {every window lies on one side of zero offset} 1 {the charge does not rise with the feedback's offset} 1 {garbled window '0 -1e-12 oops'}}

test worse-reading-both-orders {the reading of larger magnitude is kept with its sign, in either order} {
    list [measure::worse_reading {-1.3e-12 0.01e-12}] [measure::worse_reading {0.01e-12 -1.3e-12}] \
        [measure::worse_reading {0.5e-12 -0.9e-12}]
} {{-1.3e-12 0} {-1.3e-12 1} {-0.9e-12 1}}
test worse-reading-garbled {an empty list or a word in place of a reading fails} -body {
    list [catch {measure::worse_reading {}} message] $message [catch {measure::worse_reading {0.1e-12 oops}} message] $message
} -result {1 {no reading of the settled point} 1 {garbled reading 'oops'}}

# band search
proc band_points {slope} {
    # delay = 700 ps - slope * (vctl - 0.25 V), the slow end passing no clock at 0.25 V
    set points {}
    foreach voltage {0.25 0.27 0.30 0.35 0.40 0.45 0.48 0.50} {
        lappend points [list $voltage [expr {$voltage == 0.25 ? "" : 700e-12 - $slope * ($voltage - 0.25)}]]
    }
    return $points
}
test lock-level-known {a straight line of 1 ns/V puts 640 ps at 0.31 V and skips a point that passed no clock} {
    list [close_to [measure::lock_level [band_points 1e-9] 640e-12] 0.31 1e-9] \
        [measure::lock_level [band_points 1e-9] 690e-12] [measure::lock_level [band_points 1e-9] 400e-12]
} {1 {} {}}
test lock-level-twice {twice the gain puts the same delay half as far from the slow end} {
    close_to [measure::lock_level [band_points 2e-9] 640e-12] 0.28 1e-9
} 1
test lock-level-garbled {points that fall in vctl or carry a word fail} -body {
    list [catch {measure::lock_level {{0.30 6e-10} {0.25 7e-10}} 6.5e-10} message] $message \
        [catch {measure::lock_level {{0.25 oops} {0.30 6e-10}} 6.5e-10} message] $message
} -result {1 {points do not rise in vctl at 0.25 V} 1 {garbled delay 'oops'}}
test band-accepted-known {code 0 at or below the upper threshold and code 63 at or above the lower one, and not otherwise} {
    set points [band_points 1e-9]
    # codes 0 and 63 at 0.45 and 0.29 V
    list [measure::band_accepted $points 500e-12 660e-12 0.27 0.48] \
        [measure::band_accepted $points 500e-12 660e-12 0.30 0.48] \
        [measure::band_accepted $points 500e-12 660e-12 0.27 0.44] \
        [measure::band_accepted $points 500e-12 690e-12 0.27 0.48]
} {1 0 0 0}
test band-accepted-swapped {targets or thresholds given the wrong way round fail} -body {
    list [catch {measure::band_accepted [band_points 1e-9] 660e-12 500e-12 0.27 0.48} message] $message \
        [catch {measure::band_accepted [band_points 1e-9] 500e-12 660e-12 0.48 0.27} message] $message
} -result {1 {code 0's place is not before code 63's} 1 {the lower threshold is not below the upper one}}

# held runs
proc held_run {settled error_start drift current} {
    # strobe edges 540 ps after each clock edge plus an error that moves from error_start by drift over the run,
    # and the running charge of a held source that takes current * (error - settled) a cycle
    set period 500e-12
    set clock {}
    set strobe {}
    set times {}
    set charges {}
    set total 0.0
    for {set k 0} {$k < 80} {incr k} {
        set edge [expr {$k * $period}]
        set error [expr {$error_start + $drift * $k / 80.0}]
        lappend clock $edge
        lappend strobe [expr {$edge + 540e-12 + $error}]
        # the charge of cycle k, from 100 ps before its clock edge, arrives in one step at the edge
        lappend times [expr {$edge - 1e-12}] $edge
        lappend charges $total [set total [expr {$total + $current * ($error - $settled)}]]
    }
    return [list $clock $strobe $times $charges]
}
test held-known {windows of a run 2 ps early whose zero lies at -0.4 ps give it, whatever the error's drift} {
    lassign [held_run -0.4e-12 -2e-12 0.8e-12 6e-6] clock strobe times currents
    set windows [measure::held_windows $clock $strobe $times $currents 540e-12 500e-12 16 1e-9 40e-9]
    lassign [measure::held_settled $windows 6e-6] settled drift
    list [llength $windows] [close_to [lindex $windows 0 1] -1.92e-12 0.02e-12] [close_to $settled -0.4e-12 0.01e-12] \
        [close_to $drift 0.0 0.01e-12]
} {4 1 1 1}
test held-twice-current {twice the current in the run and the reading keeps the zero, half of it moves the reading} {
    lassign [held_run 0.3e-12 2e-12 0 12e-6] clock strobe times currents
    set windows [measure::held_windows $clock $strobe $times $currents 540e-12 500e-12 16 1e-9 40e-9]
    list [close_to [lindex [measure::held_settled $windows 12e-6] 0] 0.3e-12 0.01e-12] \
        [close_to [lindex [measure::held_settled $windows 6e-6] 0] -1.4e-12 0.01e-12]
} {1 1}
test held-drift-both-orders {a zero that moves reads as drift with its sign, later half less earlier half} {
    set rising {{0 -1e-12 0} {8e-9 -1e-12 0} {16e-9 -0.5e-12 0} {24e-9 -0.5e-12 0}}
    set falling {{0 -0.5e-12 0} {8e-9 -0.5e-12 0} {16e-9 -1e-12 0} {24e-9 -1e-12 0}}
    list [measure::held_settled $rising 6e-6] [measure::held_settled $falling 6e-6]
} {{-5e-13 5e-13} {-1e-12 -5e-13}}
test held-garbled {a missing strobe edge, a garbled window or no current fails} -body {
    lassign [held_run 0 0 0 6e-6] clock strobe times currents
    list [catch {measure::held_windows $clock [lreplace $strobe 20 20] $times $currents 540e-12 500e-12 16 1e-9 40e-9} message] $message \
        [catch {measure::held_settled {{0 oops 0} {1 0 0}} 6e-6} message] $message \
        [catch {measure::held_settled {{0 0 0} {1 0 0}} 0} message] $message
} -match glob -result {1 {15 strobe edges in a window of 16 cycles from*} 1 {garbled window '0 oops 0'} 1 {the pump's current '0' is not positive}}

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
# line sweep decks
set folder [makeDirectory loop_netlist]
set netlist [file join $folder cells.spice]
set cells [string cat \
    ".subckt selector vdd vss clk sel strobe ref fbk clkd early\nNa bar clk vss vss nmos_rvt nfin=3 l=20n\n.ends\n" \
    ".subckt vcdl vdd vss in vctl nbias band1 band0 out\nNb stage in vss vss nmos_slvt nfin=12 l=20n\n.ends\n" \
    ".subckt divider vdd vss clk clk4\nNc first clk vss vss nmos_rvt nfin=2 l=20n\n.ends\n" \
    ".subckt pfd vdd vss ref fbk clkd reset up upb dn dnb\nNd arm ref vss vss nmos_lvt nfin=6 l=20n\n" \
    "Ne set fbk vss vss nmos_lvt nfin=6 l=20n\nNf hold clkd vss vss nmos_lvt nfin=2 l=20n\n.ends\n"]
proc td_deck {{models {}} {extra_files {}}} {
    deck::selector_td header.spice $::netlist [dict create period 5e-10 step 2e-12 stop 1.81e-9 strobe_delay 40e-12 \
        models $models extra_files $extra_files]
}
test selector-td-deck {the selector with sel low, clk also into the line's and the divider's inputs, ref, fbk and clkd into the PFD's} {
    write_file $netlist $cells
    set text [td_deck]
    list [regexp -line {^Xselector vdd_dll 0 clk sel strobe ref fbk clkd early selector$} $text] \
        [regexp -line {^Vsel sel 0 0$} $text] \
        [regexp -line {^Xvcdl_in_load vdd_dll 0 clk vcdl_in_load$} $text] [regexp -line {^Nb stage in vss vss } $text] \
        [regexp -line {^Xdivider_clk_load vdd_dll 0 clk divider_clk_load$} $text] \
        [regexp -all -line {^Xpfd_(ref|fbk|clkd)_load vdd_dll 0 (ref|fbk|clkd) pfd_\1_load$} $text] \
        [regexp -all -line {^C(ref|fbk|clkd) \1 0 \{cwire\}$} $text] [regexp -line {^Cearly early 0 1f$} $text] \
        [regexp -line {^Vstrobe_source strobe_source 0 pulse\(0 \{vdd\} 40e-12 } $text] \
        [regexp -line {^tran 2e-12 1.81e-09 0 2e-12$} $text] \
        [regexp -line {^wrdata td.txt v\(clk\) v\(xselector.clk_mux\) v\(xselector.clkd_mux\)$} $text]
} {1 1 1 1 1 3 3 1 1 1 1}
test selector-td-standin {a stand-in selector takes the selector's place and its file is included} {
    write_file $netlist $cells
    set text [td_deck {selector selector_behavioural} {/stand/selector.sp}]
    list [regexp -line {^Xselector .* selector_behavioural$} $text] [regexp -line {^\.include "/stand/selector.sp"$} $text]
} {1 1}
test selector-td-no-pfd {a netlist without the PFD fails} -body {
    write_file $netlist [string range $cells 0 [string first ".subckt pfd" $cells]-1]
    td_deck
} -returnCodes error -match glob -result {*has no subcircuit pfd}
test with-models {an instance of a block with a stand-in takes it, other instances and names that merely end alike keep theirs, and the stand-ins follow the includes} {
    set text "* title\n.include \"h.spice\"\n.include \"n.spice\"\n.param period=5e-10\nXvcdl_p vdd 0 clk_p vctl_p nbias b1 b0 line_p vcdl\nXbuffer_p vdd 0 line_p strobe_p buffer\nXother a b my_vcdl\n.end"
    set lines [split [deck::with_models $text {vcdl vcdl_behavioural} {/a/vcdl.sp /a/buffer.sp}] \n]
    list [lrange $lines 1 4] [lindex $lines 6] [lindex $lines 7] [lindex $lines 8]
} {{{.include "h.spice"} {.include "n.spice"} {.include "/a/vcdl.sp"} {.include "/a/buffer.sp"}} {Xvcdl_p vdd 0 clk_p vctl_p nbias b1 b0 line_p vcdl_behavioural} {Xbuffer_p vdd 0 line_p strobe_p buffer} {Xother a b my_vcdl}}
test with-models-none {without stand-ins the deck is unchanged} {
    set text "* title\n.include \"h.spice\"\nXvcdl_p a b vcdl\n.end"
    expr {[deck::with_models $text {} {}] eq $text}
} 1
removeDirectory loop_netlist

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
