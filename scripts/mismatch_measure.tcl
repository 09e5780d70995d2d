# Measurements of the mismatch bench
namespace eval mismatch_measure {}

# A finite number: Tcl reads nan and inf as doubles, and ngspice writes nan for a failed value.
proc mismatch_measure::is_number {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {return 0}
    return [expr {abs($number) < 1e300}]
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames, whatever its scale.
proc mismatch_measure::read_table {path} {
    if {![file exists $path]} {error "$path: no such table"}
    set handle [open $path]
    set names [gets $handle]
    if {[llength $names] < 2} {
        close $handle
        error "$path: no vector names in its first line"
    }
    foreach name $names {set column($name) {}}
    set row 1
    while {[gets $handle line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            close $handle
            error "$path: line $row has [llength $line] fields, not [llength $names]"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                close $handle
                error "$path: line $row holds '$value', not a number"
            }
            lappend column($name) $value
        }
    }
    close $handle
    if {[llength $column([lindex $names 0])] < 2} {error "$path: fewer than two rows"}
    set table [dict create scale [lindex $names 0]]
    foreach name $names {dict set table $name $column($name)}
    return $table
}

proc mismatch_measure::column {table name} {
    if {![dict exists $table $name]} {error "no column $name in the table"}
    return [dict get $table $name]
}

# Value of a sampled waveform at a time, interpolated.
proc mismatch_measure::value_at {times values time} {
    if {[llength $times] != [llength $values]} {error "times and values differ in length"}
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "$time lies outside the run, [lindex $times 0] to [lindex $times end]"
    }
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$time >= $t0 && $time <= $t1} {
            if {$t1 == $t0} {return $y1}
            return [expr {$y0 + ($time - $t0) * ($y1 - $y0) / ($t1 - $t0)}]
        }
    }
    error "no time point brackets $time"
}

# Rise of vctl on the loop capacitor over each cycle window, the charge a cycle over that capacitance. The
# simulator's shunt from vctl to ground drains vctl / shunt, which no part of the pump delivers, so that
# drop is added back.
proc mismatch_measure::cycle_steps {times values starts length {shunt ""} {capacitance ""}} {
    set steps {}
    foreach start $starts {
        set before [value_at $times $values $start]
        set after [value_at $times $values [expr {$start + $length}]]
        set step [expr {$after - $before}]
        if {$shunt ne ""} {set step [expr {$step + 0.5 * ($before + $after) / $shunt * $length / $capacitance}]}
        lappend steps $step
    }
    return $steps
}

# The one rise of a waveform inside each window, as a list with one time a window.
proc mismatch_measure::window_rises {times values level starts length} {
    set rises [measure::crossings $times $values $level rise]
    set found {}
    foreach start $starts {
        set inside [measure::within $rises $start [expr {$start + $length}]]
        if {[llength $inside] != 1} {error "[llength $inside] rises between $start and [expr {$start + $length}], not one"}
        lappend found [lindex $inside 0]
    }
    return $found
}

# Straight line through two points, as {slope intercept}.
proc mismatch_measure::line {x1 y1 x2 y2} {
    if {$x1 == $x2} {error "two points at the same offset $x1 give no line"}
    set slope [expr {double($y2 - $y1) / ($x2 - $x1)}]
    return [list $slope [expr {$y1 - $slope * $x1}]]
}

# Feedback offset at which the pump's charge, mixed over the modulator's cycles, is zero. A fraction of
# the cycles compares against clk+TD (sel high), the rest against clk; each kind gives a straight line of
# charge against offset. Both slopes are positive in a pump that corrects the right way.
proc mismatch_measure::lock_offset {fraction low_line high_line} {
    if {$fraction < 0 || $fraction > 1} {error "fraction $fraction lies outside 0 to 1"}
    lassign $low_line low_slope low_intercept
    lassign $high_line high_slope high_intercept
    if {$low_slope <= 0 || $high_slope <= 0} {error "charge falls as the feedback lags (slopes $low_slope and $high_slope)"}
    set slope [expr {(1.0 - $fraction) * $low_slope + $fraction * $high_slope}]
    set intercept [expr {(1.0 - $fraction) * $low_intercept + $fraction * $high_intercept}]
    return [expr {-$intercept / $slope}]
}

# Mean and sample standard deviation.
proc mismatch_measure::statistics {values} {
    set count [llength $values]
    if {$count < 2} {error "statistics of fewer than two values"}
    foreach value $values {
        if {![is_number $value]} {error "'$value' is not a number"}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# |mean| + 3 sigma over seeds
proc mismatch_measure::spread {values} {
    lassign [statistics $values] mean sigma
    return [expr {abs($mean) + 3.0 * $sigma}]
}

# The largest value of a dictionary, as {key value}.
proc mismatch_measure::worst {values} {
    if {[dict size $values] == 0} {error "worst of no values"}
    set worst_key {}
    dict for {key value} $values {
        if {![is_number $value]} {error "$key holds '$value', not a number"}
        if {$worst_key eq {} || $value > $worst_value} {
            set worst_key $key
            set worst_value $value
        }
    }
    return [list $worst_key $worst_value]
}

# The one crossing of a level by a swept output, interpolated.
proc mismatch_measure::trip {sweep output level direction} {
    set crossings [measure::crossings $sweep $output $level $direction]
    if {[llength $crossings] != 1} {error "[llength $crossings] crossings of $level in the sweep, not one"}
    return [lindex $crossings 0]
}

# ngspice exits 0 when a run stops, so its log is read for the signs of a failed run.
proc mismatch_measure::check_log {log} {
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\M[^\n]*}
        {(?m)^\s*error:[^\n]*}
        {Timestep too small}
        {simulation\(s\) aborted}
        {DC solution failed}
        {(?i)no such vector[^\n]*}
    } {
        if {[regexp -- $pattern $log line]} {error "ngspice stopped ([string trim $line])"}
    }
    if {![regexp -line {^mismatch_run_complete = 1$} $log]} {error "ngspice did not reach the end of its script"}
}

# Lock errors and the up/down ratio of one control point, from a run of the lock pattern. Each cycle is
# {sel offset}, the offset being where the feedback edge was placed after the clock edge. The offset used is
# the one measured at the PFD's inputs, and with sel high the reference edge stands for the clock edge + TD.
proc mismatch_measure::pattern_figures {table cycles windows period td level codes {shunt ""} {capacitance ""}} {
    set time [column $table time]
    set steps [cycle_steps $time [column $table v(vctl)] $windows $period $shunt $capacitance]
    set references [window_rises $time [column $table v(ref)] $level $windows $period]
    set feedbacks [window_rises $time [column $table v(fbk)] $level $windows $period]
    set points [dict create 0 {} 1 {}]
    foreach cycle $cycles reference $references feedback $feedbacks step $steps {
        set select [lindex $cycle 0]
        if {$select ni {0 1}} {error "sel is '$select', not 0 or 1"}
        dict lappend points $select [list [expr {$feedback - $reference + $select * $td}] $step]
    }
    foreach select {0 1} {
        if {[llength [dict get $points $select]] != 2} {error "the pattern has [llength [dict get $points $select]] cycles with sel $select, not two"}
        lassign [dict get $points $select] first second
        set lines($select) [line {*}$first {*}$second]
    }
    set errors [dict create]
    foreach code $codes {
        set fraction [expr {$code / 64.0}]
        dict set errors $code [expr {[lock_offset $fraction $lines(0) $lines(1)] - $fraction * $td}]
    }
    return [dict create ratio [expr {[lindex $lines(0) 0] / [lindex $lines(1) 0]}] errors $errors]
}

# Trip of a comparator less its threshold, from a sweep of vctl.
proc mismatch_measure::comparator_offset {table comparator threshold level direction} {
    set trip [trip [column $table v(vctl)] [column $table v($comparator)] $level $direction]
    return [expr {$trip - [measure::mean [column $table v($threshold)]]}]
}
