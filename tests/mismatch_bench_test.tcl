package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts deck.tcl]
source [file join $root scripts mismatch.tcl]
source [file join $root scripts mismatch_measure.tcl]
source [file join $root scripts mismatch_deck.tcl]
set scratch [file join $root build mismatch tests]
file mkdir $scratch

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A table as wrdata writes it, from columns given as name and values.
proc table_text {args} {
    set names [dict keys $args]
    set text " [join $names { }]\n"
    set count [llength [lindex $args 1]]
    for {set row 0} {$row < $count} {incr row} {
        append text " [join [lmap name $names {format %.12e [lindex [dict get $args $name] $row]}] { }]\n"
    }
    return $text
}

# tables
test table-read {a table reads back by column, whatever its scale} {
    set table [mismatch_measure::read_table [write_file sweep.txt [table_text v-sweep {0.1 0.2} v(above) {0.0 0.7}]]]
    list [dict get $table scale] {*}[lmap value [mismatch_measure::column $table v(above)] {expr {double($value)}}]
} {v-sweep 0.0 0.7}
test table-word {a table with a word in it fails} -body {
    mismatch_measure::read_table [write_file word.txt " time v(vctl)\n 0 0.25\n 1e-12 nan\n"]
} -returnCodes error -match glob -result {*holds 'nan', not a number}
test table-short-row {a row with a field missing fails} -body {
    mismatch_measure::read_table [write_file short.txt " time v(vctl)\n 0 0.25\n 1e-12\n"]
} -returnCodes error -match glob -result {*has 1 fields, not 2}
test table-missing {a table that was never written fails} -body {
    mismatch_measure::read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*no such table}
test table-empty {a table with names and no rows fails} -body {
    mismatch_measure::read_table [write_file empty.txt " time v(vctl)\n"]
} -returnCodes error -match glob -result {*fewer than two rows}
test table-column {a column that is not there fails} -body {
    mismatch_measure::column [dict create time {0 1}] v(vctl)
} -returnCodes error -result {no column v(vctl) in the table}

# vctl steps
test value-between {a value between two points is interpolated} {
    close_to [mismatch_measure::value_at {0 1e-12 3e-12} {0.0 0.2 0.6} 2e-12] 0.4 1e-15
} 1
test value-outside {a time after the run fails} -body {
    mismatch_measure::value_at {0 1e-12} {0.0 0.2} 2e-12
} -returnCodes error -match glob -result {*lies outside the run*}
test steps-known {vctl rising 20 uV in the first window and falling 30 uV in the second reads +20 and -30 uV} {
    set times {0 100e-12 110e-12 600e-12 610e-12 1100e-12}
    set values {0.375 0.375 0.37502 0.37502 0.37499 0.37499}
    set steps [mismatch_measure::cycle_steps $times $values {50e-12 550e-12} 500e-12]
    list [close_to [lindex $steps 0] 20e-6 1e-12] [close_to [lindex $steps 1] -30e-6 1e-12]
} {1 1}
test steps-shunt {the shunt's drain is added back: 0.5 V on 1 Gohm for 500 ps on 5 pF is 50 nV} {
    set steps [mismatch_measure::cycle_steps {0 1e-9} {0.5 0.5} {0} 500e-12 1e9 5e-12]
    close_to [lindex $steps 0] 50e-9 1e-15
} 1

# edges
test rises-per-window {the one rise in each window is found} {
    set times {0 10e-12 20e-12 500e-12 510e-12 520e-12 700e-12}
    set values {0 0 0.7 0.7 0 0.7 0.7}
    set rises [mismatch_measure::window_rises $times $values 0.35 {0 500e-12} 200e-12]
    list [close_to [lindex $rises 0] 15e-12 1e-18] [close_to [lindex $rises 1] 515e-12 1e-18]
} {1 1}
test rises-missing {a window without a rise fails} -body {
    mismatch_measure::window_rises {0 10e-12 20e-12 400e-12} {0 0 0.7 0.7} 0.35 {0 200e-12} 200e-12
} -returnCodes error -match glob -result {0 rises between*}

# lines and the lock point
test line-known {the line through (0, -2) and (40, 78) has slope 2 and intercept -2} {
    mismatch_measure::line 0 -2 40 78
} {2.0 -2.0}
test line-same-offset {two points at one offset fail} -body {
    mismatch_measure::line 5 1 5 2
} -returnCodes error -match glob -result {two points at the same offset*}
test lock-ends {code 0 locks where the clock line crosses zero and all sel high where the clk+TD line does} {
    set low [mismatch_measure::line 0 -3.0 10 27.0]
    set high [mismatch_measure::line 70 -20.0 80 0.0]
    list [mismatch_measure::lock_offset 0 $low $high] [mismatch_measure::lock_offset 1 $low $high]
} {1.0 80.0}
test lock-mix {half the cycles on each line of unequal slope lock at the slope-weighted point} {
    # low line 3 (x - 1), high line 1 (x - 80): zero at 3x - 3 + x - 80 = 0
    set low [list 3.0 -3.0]
    set high [list 1.0 -80.0]
    close_to [mismatch_measure::lock_offset 0.5 $low $high] [expr {83.0 / 4}] 1e-12
} 1
test lock-weights {the fraction weights the clk+TD line, not the clock line} {
    set low [list 1.0 0.0]
    set high [list 1.0 -80.0]
    close_to [mismatch_measure::lock_offset [expr {63 / 64.0}] $low $high] [expr {80.0 * 63 / 64}] 1e-12
} 1
test lock-wrong-sign {a pump whose charge falls as the feedback lags fails} -body {
    mismatch_measure::lock_offset 0.5 {-1.0 0.0} {1.0 -80.0}
} -returnCodes error -match glob -result {charge falls as the feedback lags*}

# The lock pattern of an ideal pair of sources, up a times and down b times a unit, behind a PFD whose
# reset leaves both outputs on for t0: a sel-low cycle gives a (x + t0) - b t0, a sel-high cycle
# a t0 - b (TD - x + t0).
proc ideal_pattern {up down reset td cycles} {
    set period 500e-12
    set delay 15e-12
    set times {}
    set reference {}
    set feedback {}
    set vctl {}
    set level 0.3
    for {set step 0} {$step <= 2200} {incr step} {
        set time [expr {$step * 1e-12}]
        set ref_level 0.0
        set fbk_level 0.0
        set k [expr {int(($time + 50e-12) / $period)}]
        if {$k < [llength $cycles]} {
            lassign [lindex $cycles $k] select offset
            set start [expr {150e-12 + $k * $period}]
            set ref_rise [expr {$start + $select * $td + $delay}]
            set fbk_rise [expr {$start + $offset + $delay}]
            set ref_level [expr {min(0.7, max(0.0, ($time - $ref_rise) / 10e-12 * 0.7 + 0.35))}]
            set fbk_level [expr {min(0.7, max(0.0, ($time - $fbk_rise) / 10e-12 * 0.7 + 0.35))}]
            if {$time > $ref_rise + 150e-12} {set ref_level 0.0}
            if {$time > $fbk_rise + 150e-12} {set fbk_level 0.0}
        }
        lappend times $time
        lappend reference $ref_level
        lappend feedback $fbk_level
        lappend vctl $level
        # charge lands in one step a cycle, 200 ps after the clock edge
        for {set j 0} {$j < [llength $cycles]} {incr j} {
            if {$step == 150 + 500 * $j + 200} {
                lassign [lindex $cycles $j] select offset
                if {$select} {
                    set charge [expr {$up * $reset - $down * ($td - $offset + $reset)}]
                } else {
                    set charge [expr {$up * ($offset + $reset) - $down * $reset}]
                }
                set level [expr {$level + $charge}]
            }
        }
    }
    return [dict create time $times v(ref) $reference v(fbk) $feedback v(vctl) $vctl]
}

proc ideal_lock {up down reset td fraction} {
    expr {((1 - $fraction) * ($down - $up) * $reset + $fraction * ($down * ($td + $reset) - $up * $reset)) / ((1 - $fraction) * $up + $fraction * $down)}
}

set td 80e-12
set cycles [list [list 0 40e-12] {0 0} [list 1 40e-12] [list 1 80e-12]]
set windows {100e-12 600e-12 1100e-12 1600e-12}
test pattern-balanced {equal up and down lock every code on code/64 x TD, with a ratio of 1} {
    set figures [mismatch_measure::pattern_figures [ideal_pattern 1e3 1e3 25e-12 $td $cycles] $cycles $windows 500e-12 $td 0.35 {0 32 63}]
    list [close_to [dict get $figures ratio] 1.0 1e-6] {*}[lmap code {0 32 63} {close_to [dict get $figures errors $code] 0 1e-16}]
} {1 1 1 1}
test pattern-strong-up {up 10 % stronger reads a ratio of 1.1 and the lock errors of the ideal pair} {
    set figures [mismatch_measure::pattern_figures [ideal_pattern 1.1e3 1e3 25e-12 $td $cycles] $cycles $windows 500e-12 $td 0.35 {0 32 63}]
    set result [list [close_to [dict get $figures ratio] 1.1 1e-6]]
    foreach code {0 32 63} {
        set fraction [expr {$code / 64.0}]
        lappend result [close_to [dict get $figures errors $code] [expr {[ideal_lock 1.1e3 1e3 25e-12 $td $fraction] - $fraction * $td}] 1e-16]
    }
    # up 10 % strong holds the lock early at code 32: -(0.1 / 1.05) (TD/4 + t0)
    lappend result [close_to [dict get $figures errors 32] [expr {-0.1 / 1.05 * (20e-12 + 25e-12)}] 1e-16]
} {1 1 1 1 1}
test pattern-strong-down {down 10 % stronger moves the lock the other way} {
    set figures [mismatch_measure::pattern_figures [ideal_pattern 1e3 1.1e3 25e-12 $td $cycles] $cycles $windows 500e-12 $td 0.35 {32}]
    list [close_to [dict get $figures ratio] [expr {1 / 1.1}] 1e-6] [close_to [dict get $figures errors 32] [expr {0.1 / 2.1 * 90e-12}] 1e-16]
} {1 1}
test pattern-swapped-inputs {ref and fbk read the other way round give a wrong-sign pump and fail} -body {
    set table [ideal_pattern 1e3 1e3 25e-12 $td $cycles]
    set swapped [dict create time [dict get $table time] v(ref) [dict get $table v(fbk)] v(fbk) [dict get $table v(ref)] v(vctl) [dict get $table v(vctl)]]
    mismatch_measure::pattern_figures $swapped $cycles $windows 500e-12 $td 0.35 {32}
} -returnCodes error -match glob -result {charge falls as the feedback lags*}
test pattern-one-sided {a pattern with three cycles of one sel fails} -body {
    set three [list [list 0 40e-12] {0 0} [list 0 80e-12] [list 1 80e-12]]
    mismatch_measure::pattern_figures [ideal_pattern 1e3 1e3 25e-12 $td $three] $three $windows 500e-12 $td 0.35 {32}
} -returnCodes error -match glob -result {*cycles with sel 0, not two}

# statistics over seeds
test statistics-known {1, 2, 3, 4 have mean 2.5 and sample sigma 1.2910} {
    lassign [mismatch_measure::statistics {1 2 3 4}] mean sigma
    list $mean [close_to $sigma 1.2909944 1e-6]
} {2.5 1}
test spread-negative-mean {a negative mean counts by its size: -3 +- 1.414 gives 7.243} {
    close_to [mismatch_measure::spread {-2 -4}] [expr {3 + 3 * sqrt(2)}] 1e-12
} 1
test spread-sign {the spread of a set and of its negative are equal} {
    expr {[mismatch_measure::spread {1.0 2.5 -0.5}] == [mismatch_measure::spread {-1.0 -2.5 0.5}]}
} 1
test statistics-one {one seed gives no sigma and fails} -body {
    mismatch_measure::statistics {1.0}
} -returnCodes error -result {statistics of fewer than two values}
test statistics-word {a seed that gave a word fails} -body {
    mismatch_measure::statistics {1.0 failed}
} -returnCodes error -result {'failed' is not a number}

# worst
test worst-first {the larger of two is found when it comes first} {
    mismatch_measure::worst [dict create "code 0, low" 6.2 "code 32, high" 4.1]
} {{code 0, low} 6.2}
test worst-last {the larger of two is found when it comes last} {
    mismatch_measure::worst [dict create "code 32, high" 4.1 "code 0, low" 6.2]
} {{code 0, low} 6.2}
test worst-negative {all negative, the least negative wins} {
    mismatch_measure::worst [dict create a -3.0 b -1.0 c -2.0]
} {b -1.0}
test worst-empty {no cases fail} -body {
    mismatch_measure::worst {}
} -returnCodes error -result {worst of no values}
test worst-word {a case that holds a word fails} -body {
    mismatch_measure::worst [dict create a 1.0 b none]
} -returnCodes error -result {b holds 'none', not a number}

# comparators
set sweep {0.490 0.495 0.500 0.505 0.510}
test comparator-above {above tripping between 0.500 and 0.505 V against a 0.499 V threshold is 3.5 mV high} {
    set table [dict create v(vctl) $sweep v(above) {0 0 0 0.7 0.7} v(vhigh) {0.499 0.499 0.499 0.499 0.499}]
    close_to [mismatch_measure::comparator_offset $table above vhigh 0.35 rise] 3.5e-3 1e-12
} 1
test comparator-below {below falling between 0.495 and 0.500 V against a 0.499 V threshold is 1.5 mV low} {
    set table [dict create v(vctl) $sweep v(below) {0.7 0.7 0 0 0} v(vlow) {0.499 0.499 0.499 0.499 0.499}]
    close_to [mismatch_measure::comparator_offset $table below vlow 0.35 fall] -1.5e-3 1e-12
} 1
test comparator-wrong-edge {a comparator read on the wrong edge finds no trip and fails} -body {
    set table [dict create v(vctl) $sweep v(below) {0.7 0.7 0 0 0} v(vlow) {0.499 0.499 0.499 0.499 0.499}]
    mismatch_measure::comparator_offset $table below vlow 0.35 rise
} -returnCodes error -match glob -result {0 crossings*}
test comparator-chatter {an output that crosses twice fails} -body {
    mismatch_measure::trip $sweep {0 0.7 0 0.7 0.7} 0.35 rise
} -returnCodes error -match glob -result {2 crossings*}

# logs
set complete "\nmismatch_run_complete = 1\n"
test log-clean {a log that reached the end passes} {
    mismatch_measure::check_log "Note: Source stepping completed\nNo. of Data Rows : 900$complete"
} {}
test log-timestep {a time step too small fails even with the end reached} -body {
    mismatch_measure::check_log "doAnalyses: TRAN:  Timestep too small; trouble with node vctl$complete"
} -returnCodes error -match glob -result {*Timestep too small*}
test log-aborted {aborted simulations fail} -body {
    mismatch_measure::check_log "ngspice: simulation(s) aborted$complete"
} -returnCodes error -match glob -result {*aborted*}
test log-error {an error line fails} -body {
    mismatch_measure::check_log "Error: The operating point could not be simulated successfully.$complete"
} -returnCodes error -match glob -result {*operating point*}
test log-unfinished {a log that stops short of the end fails} -body {
    mismatch_measure::check_log "No. of Data Rows : 900\n"
} -returnCodes error -result {ngspice did not reach the end of its script}

# offsets in the netlist
set netlist {.subckt pump vdd vss
Nk0 sink nsink vss vss nmos_rvt nfin=10 l=60n $ 5 legs
Nk1 source pgate vdd vdd pmos_lvt nfin=48 l=60n
C1 sink vss {cwire} $ wire
.ends pump
.subckt vcdl in out
N1 out in 0 0 nmos_rvt nfin=2 l=20n
.ends vcdl}
test netlist-live-offsets {a side comment is dropped so that every device of the named blocks keeps its offset} {
    set text [mismatch_deck::with_offsets $netlist sigma_vt_1fin {pump}]
    list [regexp {Nk0 sink nsink vss vss nmos_rvt nfin=10 l=60n delvtrand=\{agauss\(0, sigma_vt_1fin / sqrt\(10\), 1\)\}} $text] \
        [regexp {Nk1 .*sqrt\(48\)} $text] [regexp {N1 out in 0 0 nmos_rvt nfin=2 l=20n\n} $text]
} {1 1 1}
test netlist-no-block {a netlist without the named blocks fails} -body {
    mismatch_deck::with_offsets $netlist sigma_vt_1fin {bias}
} -returnCodes error -match glob -result {*no transistor found for offsets*}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "mismatch_bench: $passed passed, $failed failed"
exit [expr {$failed > 0}]
