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
test pattern-short-window {windows of 330 ps that hold each cycle's charge read the same lock errors as whole periods} {
    set table [ideal_pattern 1.1e3 1e3 25e-12 $td $cycles]
    set whole [mismatch_measure::pattern_figures $table $cycles $windows 500e-12 $td 0.35 {0 32 63}]
    set short [mismatch_measure::pattern_figures $table $cycles $windows 330e-12 $td 0.35 {0 32 63}]
    list [close_to [dict get $short ratio] 1.1 1e-6] {*}[lmap code {0 32 63} {
        close_to [dict get $short errors $code] [dict get $whole errors $code] 1e-16}]
} {1 1 1 1}
test pattern-window-before-charge {windows that end before the charge lands read no charge and fail} -body {
    mismatch_measure::pattern_figures [ideal_pattern 1.1e3 1e3 25e-12 $td $cycles] $cycles $windows 190e-12 $td 0.35 {32}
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
test log-error-one-line {an error after a blank line is named without the line break} -body {
    catch {mismatch_measure::check_log "Note: gmin stepping\n\nError: singular matrix$complete"} message
    set message
} -result {ngspice stopped (Error: singular matrix)}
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

# strobe pulses: a clock of period 625 ps rising at 10 ps, and a strobe rising 700 ps after each clock edge and
# high for 300 ps, both with 10 ps edges
proc strobe_wave {period delay high pulses {start_high 0}} {
    set times {}
    set clock {}
    set strobe {}
    set end [expr {$pulses * $period + $delay + $period}]
    for {set step 0} {$step * 1e-12 <= $end} {incr step} {
        set time [expr {$step * 1e-12}]
        set phase [expr {fmod($time, $period)}]
        set clock_level [expr {min(0.7, max(0.0, min($phase / 10e-12, ($period / 2 + 10e-12 - $phase) / 10e-12) * 0.7))}]
        set strobe_level 0.0
        for {set k 0} {$k < $pulses} {incr k} {
            set rise [expr {$k * $period + 5e-12 + $delay}]
            set level [expr {min(1.0, max(0.0, min(($time - $rise) / 10e-12 + 0.5, ($rise + $high - $time) / 10e-12 + 0.5)))}]
            set strobe_level [expr {max($strobe_level, $level * 0.7)}]
        }
        if {$start_high && $time < 100e-12} {set strobe_level 0.7}
        lappend times $time
        lappend clock $clock_level
        lappend strobe $strobe_level
    }
    return [dict create time $times v(clk) $clock v(strobe) $strobe]
}

test strobe-known {a strobe 700 ps behind the clock and high for 300 ps of 625 reads 700 ps and 48 %} {
    set pulse [mismatch_measure::strobe_pulse [strobe_wave 625e-12 700e-12 300e-12 4] 0.35 625e-12 3]
    list [close_to [dict get $pulse delay] 700e-12 0.2e-12] [close_to [dict get $pulse duty] 48.0 0.05]
} {1 1}
test strobe-swapped {the complement of that strobe, high for 325 ps, reads 52 %, not 48} {
    set pulse [mismatch_measure::strobe_pulse [strobe_wave 625e-12 700e-12 325e-12 4] 0.35 625e-12 3]
    close_to [dict get $pulse duty] 52.0 0.05
} 1
test strobe-pairing {the third strobe rise pairs with the third clock rise, not the nearest} {
    set pulse [mismatch_measure::strobe_pulse [strobe_wave 625e-12 900e-12 300e-12 4] 0.35 625e-12 3]
    close_to [dict get $pulse delay] 900e-12 0.2e-12
} 1
test strobe-target-pairing {a strobe that dropped its first pulse pairs by its target, and reads 700 ps, not 1325} {
    set wave [strobe_wave 625e-12 700e-12 300e-12 4]
    set times [dict get $wave time]
    set strobe [dict get $wave v(strobe)]
    # the first pulse never reaches the strobe
    set kept {}
    foreach time $times value $strobe {lappend kept [expr {$time < 1100e-12 ? 0.0 : $value}]}
    dict set wave v(strobe) $kept
    set counted [mismatch_measure::strobe_pulse $wave 0.35 625e-12 3]
    set paired [mismatch_measure::strobe_pulse $wave 0.35 625e-12 3 700e-12]
    list [close_to [dict get $counted delay] 1325e-12 0.2e-12] [close_to [dict get $paired delay] 700e-12 0.2e-12] \
        [close_to [dict get $paired duty] 48.0 0.05]
} {1 1 1}
test strobe-target-none {no strobe rise within half a period of the target fails} -body {
    mismatch_measure::strobe_pulse [strobe_wave 625e-12 700e-12 300e-12 3] 0.35 625e-12 3 1100e-12
} -returnCodes error -match glob -result {0 rises of strobe within half a period of clock rise 3*}
test strobe-rise-without-fall {the rise of a pulse cut off by the end of the run still gives its delay} {
    set wave [strobe_wave 625e-12 700e-12 300e-12 3]
    set cut [expr {int(2 * 625 + 5 + 700 + 100)}]
    dict for {name values} $wave {dict set wave $name [lrange $values 0 $cut]}
    close_to [lindex [mismatch_measure::strobe_rise $wave 0.35 625e-12 3 700e-12] 1] 700e-12 0.2e-12
} 1
test strobe-missing-pulse {a run with fewer strobe pulses than asked for fails} -body {
    mismatch_measure::strobe_pulse [strobe_wave 625e-12 700e-12 300e-12 2] 0.35 625e-12 3
} -returnCodes error -match glob -result {2 rises of strobe, fewer than 3*}
test strobe-starts-high {a strobe that starts high fails, since its rises no longer pair with the clock's} -body {
    mismatch_measure::strobe_pulse [strobe_wave 625e-12 700e-12 300e-12 3 1] 0.35 625e-12 2
} -returnCodes error -result {clk or strobe starts high}
test strobe-no-fall {a last pulse cut off by the end of the run fails} -body {
    set wave [strobe_wave 625e-12 700e-12 300e-12 3]
    set cut [expr {int((2 * 625 + 5 + 700 + 100))}]
    dict for {name values} $wave {dict set wave $name [lrange $values 0 $cut]}
    mismatch_measure::strobe_pulse $wave 0.35 625e-12 3
} -returnCodes error -match glob -result {strobe pulse 3 does not fall within the run}
test settled-moving {a pulse 2 ps longer than the one before fails the settling check} -body {
    set wave [strobe_wave 625e-12 700e-12 300e-12 3]
    set times [dict get $wave time]
    set strobe [dict get $wave v(strobe)]
    # the third pulse falls 2 ps later
    set fall [expr {2 * 625e-12 + 5e-12 + 700e-12 + 300e-12}]
    set moved {}
    foreach time $times value $strobe {
        if {$time > $fall - 20e-12 && $time < $fall + 20e-12} {
            set value [expr {min(0.7, max(0.0, (($fall + 2e-12 - $time) / 10e-12 + 0.5) * 0.7))}]
        }
        lappend moved $value
    }
    dict set wave v(strobe) $moved
    mismatch_measure::settled_pulse $wave 0.35 625e-12 3 0.1 0.5e-12
} -returnCodes error -match glob -result {the strobe has not settled after 3 pulses: duty moved 0.320 points*}
test settled-still {equal pulses pass the settling check and give the last one} {
    set pulse [mismatch_measure::settled_pulse [strobe_wave 625e-12 700e-12 300e-12 4] 0.35 625e-12 4 0.1 0.5e-12]
    close_to [dict get $pulse duty] 48.0 0.05
} 1

# duty at the target delay and its spread
test duty-target-known {48 % at 710 ps with a slope of +0.01 points/ps reads 47.9 % at a 700 ps target} {
    close_to [mismatch_measure::duty_at_target 48.0 710e-12 700e-12 0.01e12] 47.9 1e-9
} 1
test duty-target-sign {a seed short of its target moves the other way} {
    close_to [mismatch_measure::duty_at_target 48.0 690e-12 700e-12 0.01e12] 48.1 1e-9
} 1
test seed-duty-bracket {runs at 690 and 720 ps either side of 700 ps give the duty on the line through them} {
    set nearest [dict create delay 690e-12 duty 48.0]
    set other [dict create delay 720e-12 duty 49.5]
    close_to [mismatch_measure::seed_duty $nearest [list $other] 700e-12 0.01e12] 48.5 1e-9
} 1
test seed-duty-same-side {runs at 710 and 740 ps, both late, take the slope without offsets} {
    set nearest [dict create delay 710e-12 duty 48.0]
    set other [dict create delay 740e-12 duty 49.5]
    close_to [mismatch_measure::seed_duty $nearest [list $other] 700e-12 0.01e12] 47.9 1e-9
} 1
test seed-duty-line {on the line, the run on the far side sets the slope, not a nearer one on the near side} {
    set nearest [dict create delay 710e-12 duty 48.0]
    set near [dict create delay 720e-12 duty 40.0]
    set far [dict create delay 660e-12 duty 45.5]
    close_to [mismatch_measure::seed_duty $nearest [list $near $far] 700e-12 0.01e12 1] 47.5 1e-9
} 1
test seed-duty-nearest-other {the other run nearest the target sets the slope, whichever order they come in} {
    set nearest [dict create delay 690e-12 duty 48.0]
    set near [dict create delay 720e-12 duty 49.5]
    set far [dict create delay 800e-12 duty 40.0]
    list [close_to [mismatch_measure::seed_duty $nearest [list $near $far] 700e-12 0.01e12] 48.5 1e-9] \
        [close_to [mismatch_measure::seed_duty $nearest [list $far $near] 700e-12 0.01e12] 48.5 1e-9]
} {1 1}
test seed-duty-line-alone {the line without a settled run on the far side fails} -body {
    mismatch_measure::seed_duty [dict create delay 710e-12 duty 48.0] [list [dict create delay 740e-12 duty 49.5]] 700e-12 0.01e12 1
} -returnCodes error -result {the line through two runs needs a settled run on the far side of the target}
test seed-duty-word {a run whose duty is a word fails} -body {
    mismatch_measure::seed_duty [dict create delay 710e-12 duty none] {} 700e-12 0.01e12
} -returnCodes error -result {'none' is not a number}
test duty-slope-known {48 % at 700 ps and 47 % at 680 ps is a slope of 0.05 points/ps} {
    close_to [mismatch_measure::duty_slope [dict create delay 700e-12 duty 48.0] [dict create delay 680e-12 duty 47.0]] 0.05e12 1e-3
} 1
test duty-slope-close {two runs at one delay give no slope} -body {
    mismatch_measure::duty_slope [dict create delay 700e-12 duty 48.0] [dict create delay 700.1e-12 duty 47.0]
} -returnCodes error -match glob -result {two runs less than 1 ps apart*}
test duty-spread-known {45 and 47 % give |46 - 50| + 3 x 1.414 = 8.243 points} {
    close_to [mismatch_measure::duty_spread {45.0 47.0}] [expr {4 + 3 * sqrt(2)}] 1e-9
} 1
test duty-spread-sides {duties as far above 50 % give the same spread as below} {
    expr {abs([mismatch_measure::duty_spread {45.0 47.0 46.0}] - [mismatch_measure::duty_spread {55.0 53.0 54.0}]) < 1e-9}
} 1
test duty-spread-centred {a mean of 50 % counts only the sigma: 48 and 52 give 8.485} {
    close_to [mismatch_measure::duty_spread {48.0 52.0}] [expr {3 * sqrt(8)}] 1e-9
} 1
test duty-spread-word {a seed without a duty fails} -body {
    mismatch_measure::duty_spread {48.0 fail}
} -returnCodes error -result {'fail' is not a number}
test duty-worst-first {the worse point is found when it comes first} {
    mismatch_measure::worst [dict create f1600_code63 12.5 f2400_code0 7.25]
} {f1600_code63 12.5}
test duty-worst-last {the worse point is found when it comes last} {
    mismatch_measure::worst [dict create f2400_code0 7.25 f1600_code63 12.5]
} {f1600_code63 12.5}

# the search for band and vctl, on a made-up line: delay = (300 + 250 band) ps x 0.5 V / vctl
proc made_up_delay {band vctl} {
    expr {(300e-12 + 250e-12 * $band) * 0.5 / $vctl}
}
proc search {target {lost {}}} {
    set results {}
    for {set run 0} {$run < 20} {incr run} {
        set step [mismatch_measure::search_step $results $target 0.25 0.5 0.5e-12 8]
        if {[lindex $step 0] eq "done"} {return [lrange $step 1 end]}
        lassign $step - band vctl
        set delay [made_up_delay $band $vctl]
        if {$lost ne "" && $vctl < $lost} {set delay ""}
        lappend results [list $band $vctl $delay]
    }
    error "the search did not end"
}
test search-band-zero {a target that band 0 reaches is met in band 0, at 0.5 x 300 / 417 V} {
    lassign [search 416.7e-12] band vctl delay
    list $band [close_to $vctl [expr {0.5 * 300 / 416.7}] 1e-3] [close_to $delay 416.7e-12 0.5e-12]
} {0 1 1}
test search-fastest-band {700 ps, beyond band 0's 600 ps, is met in band 1, the fastest that reaches it} {
    lassign [search 700e-12] band vctl delay
    list $band [close_to $delay 700e-12 0.5e-12]
} {1 1}
test search-lost-edges {lost edges at the slow end are taken as slow, and the search closes on the target} {
    lassign [search 500e-12 0.28] band vctl delay
    list $band [close_to $delay 500e-12 0.5e-12]
} {0 1}
test search-none {a target no band reaches fails} -body {
    search 3000e-12
} -returnCodes error -match glob -result {no band reaches 3000.0 ps*}
test search-gap {a target between one band's slow end and the next band's fast end fails} -body {
    mismatch_measure::search_step {{0 0.25 550e-12} {1 0.25 1100e-12} {1 0.5 600e-12}} 580e-12 0.25 0.5 0.5e-12 8
} -returnCodes error -match glob -result {*the bands leave a gap}
test search-word {a run that gave a word fails} -body {
    mismatch_measure::search_step {{0 0.25 nan}} 580e-12 0.25 0.5 0.5e-12 8
} -returnCodes error -match glob -result {band 0 at 0.25 V gave 'nan', not a delay}
test search-inverse {on a line whose inverse delay is straight in vctl, 400 ps between 600 ps at 0.25 V and 300 ps at 0.5 V is sought at 0.375 V} {
    lassign [mismatch_measure::search_step {{0 0.25 600e-12} {0 0.5 300e-12}} 400e-12 0.25 0.5 0.5e-12 8] kind band vctl
    list $kind $band [close_to $vctl 0.375 1e-9]
} {run 0 1}
test search-inverse-runs {the made-up line is met in three runs, both ends of band 0 and one step} {
    set results {}
    while 1 {
        set step [mismatch_measure::search_step $results 400e-12 0.25 0.5 0.5e-12 8]
        if {[lindex $step 0] eq "done"} break
        lassign $step - band vctl
        lappend results [list $band $vctl [made_up_delay $band $vctl]]
    }
    list [llength $results] [close_to [lindex $step 3] 400e-12 1e-15]
} {3 1}
test search-limit {a search that has not met its target in the runs allowed fails} -body {
    mismatch_measure::search_step {{0 0.25 800e-12} {0 0.5 400e-12} {0 0.3 700e-12}} 500e-12 0.25 0.5 0.5e-12 3
} -returnCodes error -match glob -result {band 0: no vctl within 0.50 ps of 500.0 ps after 3 runs}

# where a line meets a delay, on the made-up line of band 0, whose inverse delay is straight in vctl
test vctl-for-delay-known {480 ps on runs at 600, 400 and 300 ps is met at 0.5 x 300 / 480 = 0.3125 V} {
    close_to [mismatch_measure::vctl_for_delay {{0.25 600e-12} {0.375 400e-12} {0.5 300e-12}} 480e-12 0.25 0.5] 0.3125 1e-9
} 1
test vctl-for-delay-order {the runs in the other order give the same vctl} {
    close_to [mismatch_measure::vctl_for_delay {{0.5 300e-12} {0.375 400e-12} {0.25 600e-12}} 480e-12 0.25 0.5] 0.3125 1e-9
} 1
test vctl-for-delay-one-side {runs all faster than the delay extend their line: 600 ps from 375 and 300 ps is 0.25 V} {
    close_to [mismatch_measure::vctl_for_delay {{0.4 375e-12} {0.5 300e-12}} 600e-12 0.2 0.5] 0.25 1e-9
} 1
test vctl-for-delay-held {a delay beyond the slow end is held at the low end, and one beyond the fast end at the high end} {
    list [mismatch_measure::vctl_for_delay {{0.25 600e-12} {0.5 300e-12}} 700e-12 0.25 0.5] \
        [mismatch_measure::vctl_for_delay {{0.25 600e-12} {0.5 300e-12}} 250e-12 0.25 0.5]
} {0.25 0.5}
test vctl-for-delay-lost {a run that lost its edges is passed over} {
    close_to [mismatch_measure::vctl_for_delay {{0.2 {}} {0.25 600e-12} {0.5 300e-12}} 480e-12 0.2 0.5] 0.3125 1e-9
} 1
test vctl-for-delay-one-run {one run with a delay fails} -body {
    mismatch_measure::vctl_for_delay {{0.2 {}} {0.25 600e-12}} 480e-12 0.25 0.5
} -returnCodes error -result {1 runs with a delay, fewer than two}
test vctl-for-delay-word {a run that gave a word fails} -body {
    mismatch_measure::vctl_for_delay {{0.25 600e-12} {0.5 nan}} 480e-12 0.25 0.5
} -returnCodes error -result {the run at 0.5 V gave 'nan', not a delay}

# share of time high
test fraction-known {a strobe high for 300 of every 625 ps reads 48 % over two whole periods} {
    close_to [mismatch_measure::high_fraction [strobe_wave 625e-12 700e-12 300e-12 4] 0.35 1000e-12 2250e-12] 48.0 0.05
} 1
test fraction-complement {the complement, high for 325 ps, reads 52 %} {
    close_to [mismatch_measure::high_fraction [strobe_wave 625e-12 700e-12 325e-12 4] 0.35 1000e-12 2250e-12] 52.0 0.05
} 1
test fraction-stuck {a strobe held low reads 0 % and one held high 100 %} {
    list [close_to [mismatch_measure::high_fraction [dict create time {0 1e-9 2e-9} v(strobe) {0.0 0.01 0.0}] 0.35 0 2e-9] 0 1e-9] \
        [close_to [mismatch_measure::high_fraction [dict create time {0 1e-9 2e-9} v(strobe) {0.7 0.7 0.7}] 0.35 0 2e-9] 100 1e-9]
} {1 1}
test fraction-outside {a span beyond the run fails} -body {
    mismatch_measure::high_fraction [dict create time {0 1e-9} v(strobe) {0.0 0.0}] 0.35 0 2e-9
} -returnCodes error -match glob -result {*lies outside the run}

# a seed's servo within a band, on the made-up line of band 0
proc servo {target {lost {}} {gain -1.2e-9}} {
    set runs {}
    set vctl 0.4
    for {set run 0} {$run < 10} {incr run} {
        set delay [made_up_delay 0 $vctl]
        if {$lost ne "" && $vctl < $lost} {set delay ""}
        lappend runs [list $vctl $delay]
        set step [mismatch_measure::servo_step $runs $target 0.25 0.5 $gain 1e-12 6]
        if {[lindex $step 0] ne "run"} {return [list {*}$step [llength $runs]]}
        set vctl [lindex $step 1]
    }
    error "the servo did not end"
}
test servo-known {a seed is brought to 400 ps at 0.375 V, within 1 ps} {
    lassign [servo 400e-12] result vctl delay
    list $result [close_to $vctl 0.375 2e-3] [close_to $delay 400e-12 1e-12]
} {done 1 1}
test servo-gain-sign {a gain of the wrong sign fails rather than steering away} -body {
    servo 400e-12 {} 1.2e-9
} -returnCodes error -match glob -result {a line whose delay does not fall*}
test servo-beyond-slow {a target beyond the band's slow end gives way to the band search} {
    lindex [servo 700e-12] 0
} search
test servo-beyond-fast {a target beyond the band's fast end gives way to the band search} {
    lindex [servo 250e-12] 0
} search
test servo-lost {a run without a delay steers toward the fast end, and the servo still closes} {
    set runs [list {0.26 {}}]
    set first [mismatch_measure::servo_step $runs 400e-12 0.25 0.5 -1.2e-9 1e-12 6]
    list [lindex $first 0] [close_to [lindex $first 1] 0.38 1e-9]
} {run 1}
test servo-limit {a servo that has not closed in its runs fails} -body {
    mismatch_measure::servo_step {{0.3 500e-12} {0.31 490e-12}} 400e-12 0.25 0.5 -1.2e-9 1e-12 2
} -returnCodes error -match glob -result {no vctl within 1.00 ps of 400.0 ps after 2 runs}
test servo-line {two runs either side of the target, neither within the tolerance, give the line with the nearer} {
    mismatch_measure::servo_step {{0.3 500e-12} {0.45 330e-12}} 400e-12 0.25 0.5 -1.2e-9 1e-12 3
} {line 0.45 330e-12}
test servo-line-order {the nearer run is picked whichever ran first} {
    mismatch_measure::servo_step {{0.45 330e-12} {0.3 500e-12}} 400e-12 0.25 0.5 -1.2e-9 1e-12 3
} {line 0.45 330e-12}
test servo-line-refused {runs either side of the target give a further run when the line is refused} {
    lindex [mismatch_measure::servo_step {{0.3 500e-12} {0.45 330e-12}} 400e-12 0.25 0.5 -1.2e-9 1e-12 3 0] 0
} run
test servo-same-side {two runs on one side of the target give a further run, not the line} {
    lindex [mismatch_measure::servo_step {{0.3 500e-12} {0.33 450e-12}} 400e-12 0.25 0.5 -1.2e-9 1e-12 3] 0
} run
test servo-line-beyond {a second run at the slow end still faster than the target gives the band search} {
    mismatch_measure::servo_step {{0.3 500e-12} {0.25 560e-12}} 700e-12 0.25 0.5 -1.2e-9 1e-12 3
} search
test servo-word {a run that gave a word fails} -body {
    mismatch_measure::servo_step {{0.3 none}} 400e-12 0.25 0.5 -1.2e-9 1e-12 6
} -returnCodes error -match glob -result {the run at 0.3 V gave 'none', not a delay}

# operating points and nodesets
test operating-point-read {print all's lines read back, and only nodes become nodesets} {
    set path [write_file op.txt "vctl = 2.5000000000e-01\nxpump.dump = 2.5012297782e-01\nvhold#branch = -1.5e-09\nn.xpfd.ncn1#di = 1.0e-01\n"]
    mismatch_deck::nodesets [mismatch_measure::read_operating_point $path]
} ".nodeset v(vctl)=2.5000000000e-01\n.nodeset v(xpump.dump)=2.5012297782e-01\n"
test operating-point-garbled {a line that is not 'name = value' fails} -body {
    mismatch_measure::read_operating_point [write_file op_bad.txt "vctl = 0.25\nNo. of Data Rows : 1\n"]
} -returnCodes error -match glob -result {*line 2 is not 'name = value'}
test operating-point-word {a value that is a word fails} -body {
    mismatch_measure::read_operating_point [write_file op_word.txt "vctl = nan\n"]
} -returnCodes error -match glob -result {*holds 'nan', not a number}
test operating-point-missing {an operating point never written fails} -body {
    mismatch_measure::read_operating_point [file join $scratch absent_op.txt]
} -returnCodes error -match glob -result {*no such operating point}
test nodesets-none {an operating point with no node fails} -body {
    mismatch_deck::nodesets [dict create vhold#branch 1e-9]
} -returnCodes error -result {the operating point holds no node}

# rawfile of the comparators' sweep
proc raw_text {points {count_line "No. Variables: 3"}} {
    set text "Title: sweep\nPlotname: DC transfer characteristic\nFlags: real\n$count_line\nNo. Points: [llength $points]\n"
    append text "Variables:\n\t0\tv(v-sweep)\tvoltage\n\t1\tv(xpump.dump)\tvoltage\n\t2\ti(vhold)\tcurrent\nValues:\n"
    set index 0
    foreach point $points {
        append text " $index\t[lindex $point 0]\n\t[lindex $point 1]\n\t[lindex $point 2]\n\n"
        incr index
    }
    return $text
}
test raw-nearest {the points nearest 0.25 and 0.375 V give their node voltages, and currents are left out} {
    set path [write_file sweep.raw [raw_text {{0.248 0.2481 1e-9} {0.250 0.2502 2e-9} {0.374 0.3741 3e-9} {0.376 0.3761 4e-9}}]]
    set found [mismatch_measure::raw_points $path {0.25 0.3751}]
    list [dict get [lindex $found 0] xpump.dump] [dict get [lindex $found 1] xpump.dump] [dict exists [lindex $found 0] vhold]
} {0.2502 0.3761 0}
test raw-short {a rawfile cut short fails} -body {
    set text [raw_text {{0.25 0.2502 2e-9} {0.375 0.3751 3e-9}}]
    mismatch_measure::raw_points [write_file short.raw [string range $text 0 end-10]] {0.25}
} -returnCodes error -match glob -result {*numbers, not 2 points of 3 variables and an index}
test raw-word {a rawfile with a word for a value fails} -body {
    mismatch_measure::raw_points [write_file word.raw [raw_text {{0.25 nan 2e-9} {0.375 0.3751 3e-9}}]] {0.25}
} -returnCodes error -match glob -result {*v(xpump.dump) holds 'nan' at point 0}
test raw-counts {a rawfile without its counts fails} -body {
    mismatch_measure::raw_points [write_file counts.raw [raw_text {{0.25 0.2502 2e-9}} "Variables counted: 3"]] {0.25}
} -returnCodes error -match glob -result {*no counts of variables and points}
test raw-missing {a rawfile never written fails} -body {
    mismatch_measure::raw_points [file join $scratch absent.raw] {0.25}
} -returnCodes error -match glob -result {*no such rawfile}

# line and buffer in the netlist
set line_netlist {.subckt vcdl_stage vdd vss in out
N1 out in vss vss nmos_lvt nfin=1 l=100n
.ends
.subckt vcdl vdd vss in vctl nbias band1 band0 out
X1 vdd vss in y1 vcdl_stage
X2 vdd vss y1 out vcdl_stage
.ends
.subckt buffer vdd vss in out
N2 out in vss vss nmos_slvt nfin=8 l=20n
.ends
.subckt pump vdd vss
N3 a b vss vss nmos_rvt nfin=2 l=20n
.ends}
test hierarchy-stages {the line's own stages are found under it, and nothing else} {
    lsort [mismatch_deck::hierarchy $line_netlist {vcdl buffer}]
} {buffer vcdl vcdl_stage}
test hierarchy-offsets {every device of the line's stages gets an offset} {
    set text [mismatch_deck::with_offsets $line_netlist sigma_vt_1fin [mismatch_deck::hierarchy $line_netlist {vcdl buffer}]]
    list [regexp {N1 .*delvtrand} $text] [regexp {N2 .*delvtrand} $text] [regexp {N3 .*delvtrand} $text]
} {1 1 0}
test hierarchy-missing {a line that instantiates a subcircuit the netlist lacks fails} -body {
    mismatch_deck::hierarchy [string map {vcdl_stage\n vcdl_restore\n} $line_netlist] {vcdl}
} -returnCodes error -match glob -result {the netlist has no subcircuit*}
test line-ports-match {the bench's line and buffer instances match the netlist's ports} {
    mismatch_deck::check_line_ports $line_netlist
} {}
test line-ports-new {a line that gains a port fails until its instance line joins it} -body {
    mismatch_deck::check_line_ports [string map {"in vctl nbias band1" "in vctl nbias pbias band1"} $line_netlist]
} -returnCodes error -match glob -result {Xline joins 8 nets to vcdl, whose ports are vdd vss in vctl nbias pbias band1 band0 out}

# CPU time of runs
test cpu-known {1.64 s of user and 0.01 s of system time read as 1.65 s} {
    close_to [mismatch_measure::cpu_seconds [write_file cpu.txt "1.64 0.01\n"]] 1.65 1e-9
} 1
test cpu-order {the two fields add, so 0.01 and 1.64 read the same as 1.64 and 0.01} {
    close_to [mismatch_measure::cpu_seconds [write_file cpu_swapped.txt "0.01 1.64\n"]] 1.65 1e-9
} 1
test cpu-failed-command {a run that exited with an error still gives its seconds from the last line} {
    close_to [mismatch_measure::cpu_seconds [write_file cpu_failed.txt "Command exited with non-zero status 1\n2.5 0.5\n"]] 3.0 1e-9
} 1
test cpu-missing {a run that left no time fails} -body {
    mismatch_measure::cpu_seconds [file join $scratch absent_cpu.txt]
} -returnCodes error -match glob -result {*no such file}
test cpu-garbled {a time line with a word in it fails} -body {
    mismatch_measure::cpu_seconds [write_file cpu_word.txt "1.64 soon\n"]
} -returnCodes error -match glob -result {*is not user and system seconds}
test cpu-empty {an empty time file fails} -body {
    mismatch_measure::cpu_seconds [write_file cpu_empty.txt ""]
} -returnCodes error -match glob -result {*is not user and system seconds}
test iterations-known {a log with 2484 total iterations reads 2484, not the transient's 2478} {
    mismatch_measure::iterations "Total analysis time (seconds) = 2.07\nTotal iterations = 2484\nTransient iterations = 2478\nmismatch_run_complete = 1\n"
} 2484
test iterations-missing {a log without the count fails} -body {
    mismatch_measure::iterations "mismatch_run_complete = 1\n"
} -returnCodes error -result {0 counts of total iterations in the log, not one}
test iterations-twice {a log with two counts fails} -body {
    mismatch_measure::iterations "Total iterations = 10\nTotal iterations = 20\n"
} -returnCodes error -result {2 counts of total iterations in the log, not one}
test iterations-word {a count that is a word fails} -body {
    mismatch_measure::iterations "Total iterations = many\n"
} -returnCodes error -result {0 counts of total iterations in the log, not one}
test deck-counts-iterations {each deck asks ngspice for its iterations before it ends} {
    set setup [dict create seed 1 header h.spice netlist n.spice band 0 trim 0 voltage 0.375 hold_open 20e-12 shunt 1e9 \
        sweep_first 0.19 sweep_last 0.56 sweep_step 0.002]
    regexp {rusage totiter\necho "mismatch_run_complete = 1"} [mismatch_deck::comparators $setup]
} 1
test run-parts {each run's name gives its part, with the names of runs made again} {
    lmap name {seed3_middle seed12_comparators seed12_comparators_gmin nominal_points duty_f2400_code0_search4_fine
        duty_f1600_code63_slope duty_f1600_code63_nominal_16 seed7_duty_f2400_code0_2_fine_gmin} {mismatch_measure::run_part $name}
} {pattern comparators comparators points search nominal_strobe nominal_strobe seed_strobe}
test run-part-unknown {a run of no known part fails} -body {
    mismatch_measure::run_part seed3_anything
} -returnCodes error -result {run seed3_anything belongs to no part of the bench}

# the pump's band and trim as its select inputs
proc pump_levels {band trim} {
    set text [mismatch_deck::pump_part [dict create band $band trim $trim voltage 0.375 hold_open 20e-12]]
    lmap input {band1 band0 trim3 trim2 trim1 trim0} {
        if {![regexp -line "^V$input $input 0 (\\S+)$" $text -> level]} {error "no source on $input"}
        dict get {0 0 {{vdd}} 1} $level
    }
}
test pump-least-current {band 0, trim 0, the least current, holds every select input low} {
    pump_levels 0 0
} {0 0 0 0 0 0}
test pump-bits-order {band 2, trim 9 set band1, trim3 and trim0 alone, so neither word is taken backwards} {
    pump_levels 2 9
} {1 0 1 0 0 1}
test pump-bits-other-order {band 1, trim 6 set band0, trim2 and trim1 alone} {
    pump_levels 1 6
} {0 1 0 1 1 0}

# source stepping
test stepping-source {the deck gains gminsteps=0 and the transient operating point switched off, and nothing else changes} {
    mismatch_deck::source_stepping "* deck\n.option rshunt=1e9\n.control\nop\n.endc\n"
} "* deck\n.option rshunt=1e9 gminsteps=0\n.control\noptran 1 0 1 0 10u 0\nop\n.endc\n"
test stepping-comparators {the comparators' deck takes source stepping} {
    regexp -line {^\.option rshunt=1e9 gminsteps=0$} [mismatch_deck::source_stepping [mismatch_deck::comparators [dict create \
        seed 1 header h.spice netlist n.spice band 0 trim 0 voltage 0.375 hold_open 20e-12 shunt 1e9 \
        sweep_first 0.19 sweep_last 0.56 sweep_step 0.002]]]
} 1
test stepping-no-option {a deck without its option line fails} -body {
    mismatch_deck::source_stepping "* deck\n.control\nop\n.endc\n"
} -returnCodes error -result {0 lines of .option rshunt in the deck, not one}
test stepping-no-control {a deck without its control section fails} -body {
    mismatch_deck::source_stepping "* deck\n.option rshunt=1e9\nop\n"
} -returnCodes error -result {0 .control lines in the deck, not one}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "mismatch_bench: $passed passed, $failed failed"
exit [expr {$failed > 0}]
