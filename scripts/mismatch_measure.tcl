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
        {(?m)^[ \t]*(Error|ERROR|Fatal|FATAL)\M[^\n]*}
        {(?m)^[ \t]*error:[^\n]*}
        {Timestep too small}
        {simulation\(s\) aborted}
        {DC solution failed}
        {(?i)no such vector[^\n]*}
    } {
        if {[regexp -- $pattern $log line]} {error "ngspice stopped ([string trim $line])"}
    }
    if {![regexp -line {^mismatch_run_complete = 1$} $log]} {error "ngspice did not reach the end of its script"}
}

# The vctl step of a cycle against the feedback's offset, as a line through the two cycles of each select, from a
# run of the lock pattern. Returns the lines with sel low and high, each {slope intercept}.
proc mismatch_measure::pattern_lines {table cycles windows length td level shunt capacitance} {
    set time [column $table time]
    set steps [cycle_steps $time [column $table v(vctl)] $windows $length $shunt $capacitance]
    set references [window_rises $time [column $table v(ref)] $level $windows $length]
    set feedbacks [window_rises $time [column $table v(fbk)] $level $windows $length]
    set points [dict create 0 {} 1 {}]
    foreach cycle $cycles reference $references feedback $feedbacks step $steps {
        set select [lindex $cycle 0]
        if {$select ni {0 1}} {error "sel is '$select', not 0 or 1"}
        dict lappend points $select [list [expr {$feedback - $reference + $select * $td}] $step]
    }
    set lines {}
    foreach select {0 1} {
        if {[llength [dict get $points $select]] != 2} {error "the pattern has [llength [dict get $points $select]] cycles with sel $select, not two"}
        lassign [dict get $points $select] first second
        lappend lines [line {*}$first {*}$second]
    }
    return $lines
}

# Lock errors and the up/down ratio of one control point, from a run of the lock pattern. Each cycle is
# {sel offset}, the offset being where the feedback edge was placed after the clock edge. The offset used is
# the one measured at the PFD's inputs, and with sel high the reference edge stands for the clock edge + TD.
# Each window starts at its cycle's window start and lasts the given length.
proc mismatch_measure::pattern_figures {table cycles windows length td level codes {shunt ""} {capacitance ""}} {
    lassign [pattern_lines $table $cycles $windows $length $td $level $shunt $capacitance] lines(0) lines(1)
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

# Operating point as ngspice's `print all` writes it, one "name = value" a line.
proc mismatch_measure::read_operating_point {path} {
    if {![file exists $path]} {error "$path: no such operating point"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set point [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {error "$path: line $row is not 'name = value'"}
        if {![is_number $value]} {error "$path: line $row holds '$value', not a number"}
        dict set point $name $value
    }
    if {[dict size $point] == 0} {error "$path: no values"}
    return $point
}

# Delay and duty of the strobe pulse of the k-th clock rise. The run starts with clk and strobe low, so the
# k-th rise of the strobe follows the k-th rise of the clock, as long as the line carries every edge. A line
# that drops its first pulses while it starts breaks that count, so where a target delay is given the pulse is
# the strobe rise within half a period of it. Duty is the strobe's high time over the clock's period, in
# percent.
proc mismatch_measure::strobe_pulse {table level period pulse {target ""}} {
    lassign [strobe_rise $table $level $period $pulse $target] rise delay
    set strobe [column $table v(strobe)]
    set rises [measure::crossings [column $table time] $strobe $level rise]
    set falls [measure::crossings [column $table time] $strobe $level fall]
    set fall {}
    foreach time_fall $falls {
        if {$time_fall > $rise} {
            set fall $time_fall
            break
        }
    }
    if {$fall eq {}} {error "strobe pulse $pulse does not fall within the run"}
    set later [lindex $rises [expr {[lsearch -real -exact $rises $rise] + 1}]]
    if {$later ne "" && $later < $fall} {error "strobe pulse $pulse rises twice before it falls"}
    return [dict create delay $delay duty [expr {($fall - $rise) / $period * 100.0}]]
}

# The strobe rise of the k-th clock rise and its delay, as {rise delay}, paired as strobe_pulse pairs them.
proc mismatch_measure::strobe_rise {table level period pulse {target ""}} {
    set time [column $table time]
    set clock [column $table v(clk)]
    set strobe [column $table v(strobe)]
    if {[lindex $clock 0] >= $level || [lindex $strobe 0] >= $level} {error "clk or strobe starts high"}
    set clock_rises [measure::crossings $time $clock $level rise]
    set rises [measure::crossings $time $strobe $level rise]
    if {[llength $clock_rises] < $pulse} {error "[llength $clock_rises] rises of clk, fewer than $pulse"}
    if {$target eq ""} {
        if {[llength $rises] < $pulse} {error "[llength $rises] rises of strobe, fewer than $pulse: the line lost an edge or the run is short"}
        set rise [lindex $rises $pulse-1]
    } else {
        set expected [expr {[lindex $clock_rises $pulse-1] + $target}]
        set inside [measure::within $rises [expr {$expected - $period / 2}] [expr {$expected + $period / 2}]]
        if {[llength $inside] != 1} {error "[llength $inside] rises of strobe within half a period of clock rise $pulse and its target, not one"}
        set rise [lindex $inside 0]
    }
    set delay [expr {$rise - [lindex $clock_rises $pulse-1]}]
    if {$delay <= 0} {error "strobe pulse $pulse rises before its clock edge"}
    return [list $rise $delay]
}

# Delay and duty of the last of a number of pulses, which must agree with the pulse before it.
proc mismatch_measure::settled_pulse {table level period pulses duty_tolerance delay_tolerance {target ""}} {
    if {$pulses < 2} {error "a settled pulse needs two pulses or more, not $pulses"}
    set last [strobe_pulse $table $level $period $pulses $target]
    set before [strobe_pulse $table $level $period [expr {$pulses - 1}] $target]
    set duty_change [expr {[dict get $last duty] - [dict get $before duty]}]
    set delay_change [expr {[dict get $last delay] - [dict get $before delay]}]
    if {abs($duty_change) > $duty_tolerance || abs($delay_change) > $delay_tolerance} {
        error [format "the strobe has not settled after %d pulses: duty moved %.3f points and delay %.3f ps on the last" \
            $pulses $duty_change [expr {$delay_change * 1e12}]]
    }
    return $last
}

# The next run of the search for the band and vctl that give the line a target delay, from the runs so far as
# {band vctl delay}, with an empty delay where the line lost edges. As the calibration does, it takes the
# fastest band whose slow end (vctl low) reaches the target, then closes on the target within that band by
# secant steps, kept inside the bracket. The steps are taken on the inverse of the delay, which the starved
# line makes nearly straight in vctl where the delay itself bends at the slow end. Returns {run band vctl} or
# {done band vctl delay}.
proc mismatch_measure::search_step {results target low high tolerance limit} {
    foreach result $results {
        lassign $result band vctl delay
        if {$delay ne "" && ![is_number $delay]} {error "band $band at $vctl V gave '$delay', not a delay"}
    }
    set band 0
    while 1 {
        if {$band > 3} {error [format "no band reaches %.1f ps at %.4g V" [expr {$target * 1e12}] $low]}
        set slow [lsearch -inline -index 1 -real [lsearch -all -inline -index 0 $results $band] $low]
        if {$slow eq {}} {return [list run $band $low]}
        set delay [lindex $slow 2]
        if {$delay eq "" || $delay >= $target} break
        incr band
    }
    set runs [lsearch -all -inline -index 0 $results $band]
    set fast [lsearch -inline -index 1 -real $runs $high]
    if {$fast eq {}} {return [list run $band $high]}
    if {[lindex $fast 2] eq "" || [lindex $fast 2] > $target} {
        error [format "band %d gives %s at %.4g V, slower than %.1f ps, and band %d is faster at %.4g V: the bands leave a gap" \
            $band [expr {[lindex $fast 2] eq "" ? "lost edges" : [format "%.1f ps" [expr {[lindex $fast 2] * 1e12}]]}] $high \
            [expr {$target * 1e12}] [expr {$band - 1}] $low]
    }

    # closest run, and the bracket around the target
    set best {}
    foreach run $runs {
        lassign $run - vctl delay
        if {$delay ne "" && ($best eq {} || abs($delay - $target) < abs([lindex $best 2] - $target))} {set best $run}
    }
    if {abs([lindex $best 2] - $target) <= $tolerance} {return [list done $band [lindex $best 1] [lindex $best 2]]}
    if {[llength $runs] >= $limit} {
        error [format "band %d: no vctl within %.2f ps of %.1f ps after %d runs" $band [expr {$tolerance * 1e12}] [expr {$target * 1e12}] [llength $runs]]
    }
    set below {}
    set above {}
    foreach run $runs {
        lassign $run - vctl delay
        if {$delay eq "" || $delay >= $target} {
            if {$below eq {} || $vctl > [lindex $below 1]} {set below $run}
        } elseif {$above eq {} || $vctl < [lindex $above 1]} {
            set above $run
        }
    }
    lassign $below - v0 d0
    lassign $above - v1 d1
    if {$d0 eq ""} {return [list run $band [expr {($v0 + $v1) / 2.0}]]}
    set next [expr {$v0 + (1.0 / $target - 1.0 / $d0) * ($v1 - $v0) / (1.0 / $d1 - 1.0 / $d0)}]
    # secant through the last two runs, where it stays inside the bracket
    set numbered [lsearch -all -inline -not -index 2 $runs {}]
    if {[llength $numbered] >= 2} {
        lassign [lindex $numbered end-1] - va da
        lassign [lindex $numbered end] - vb db
        if {$da != $db} {
            set secant [expr {$vb + (1.0 / $target - 1.0 / $db) * ($va - $vb) / (1.0 / $da - 1.0 / $db)}]
            if {$secant > $v0 && $secant < $v1} {set next $secant}
        }
    }
    return [list run $band $next]
}

# The vctl at which a line meets a delay, from its runs in one band as {vctl delay}, on the inverse of the
# delay through the nearest run slower than the delay and the nearest faster, or through the two nearest where
# all lie on one side, and held within low to high.
proc mismatch_measure::vctl_for_delay {runs delay low high} {
    if {![is_number $delay] || $delay <= 0} {error "'$delay' is not a delay"}
    set slower {}
    set faster {}
    set numbered {}
    foreach run $runs {
        lassign $run vctl value
        if {$value eq ""} continue
        if {![is_number $vctl] || ![is_number $value] || $value <= 0} {error "the run at $vctl V gave '$value', not a delay"}
        set gap [expr {abs(1.0 / $value - 1.0 / $delay)}]
        lappend numbered [list $vctl $value $gap]
        if {$value >= $delay} {
            if {$slower eq {} || $gap < [lindex $slower 2]} {set slower [list $vctl $value $gap]}
        } elseif {$faster eq {} || $gap < [lindex $faster 2]} {
            set faster [list $vctl $value $gap]
        }
    }
    if {[llength $numbered] < 2} {error "[llength $numbered] runs with a delay, fewer than two"}
    if {$slower ne {} && $faster ne {}} {
        set pair [list $slower $faster]
    } else {
        set pair [lrange [lsort -real -index 2 $numbered] 0 1]
    }
    lassign $pair first second
    lassign $first v0 d0
    lassign $second v1 d1
    if {$d0 == $d1} {error "two runs at one delay give no vctl"}
    set vctl [expr {$v0 + (1.0 / $delay - 1.0 / $d0) * ($v1 - $v0) / (1.0 / $d1 - 1.0 / $d0)}]
    return [expr {min(max($vctl, $low), $high)}]
}

# Duty of a seed brought to the target delay: the loop locks the strobe's rise on the target, and the seed's
# run holds vctl where the line without offsets meets it, so the duty moves by the slope of duty on delay
# (without offsets) times the seed's miss.
proc mismatch_measure::duty_at_target {duty delay target slope} {
    foreach value [list $duty $delay $target $slope] {
        if {![is_number $value]} {error "'$value' is not a number"}
    }
    return [expr {$duty + $slope * ($target - $delay)}]
}

# Duty of a seed at its target delay from its run nearest the target, as {delay duty}, and its other settled
# runs. The slope of duty on delay comes from the nearest of the others where the two lie either side of the
# target, and else from the line without offsets. On the line through two runs, the other run is the nearest
# on the far side of the target.
proc mismatch_measure::seed_duty {nearest others target slope {line 0}} {
    set side [expr {[dict get $nearest delay] - $target}]
    set other {}
    foreach run $others {
        if {$line && ([dict get $run delay] - $target) * $side >= 0} continue
        if {$other eq {} || abs([dict get $run delay] - $target) < abs([dict get $other delay] - $target)} {set other $run}
    }
    if {$line && $other eq {}} {error "the line through two runs needs a settled run on the far side of the target"}
    if {$other ne {} && ([dict get $other delay] - $target) * $side < 0} {
        set slope [duty_slope $other $nearest]
    }
    return [duty_at_target [dict get $nearest duty] [dict get $nearest delay] $target $slope]
}

# Slope of duty on delay between two runs.
proc mismatch_measure::duty_slope {first second} {
    set spacing [expr {[dict get $second delay] - [dict get $first delay]}]
    if {abs($spacing) < 1e-12} {error "two runs less than 1 ps apart give no slope"}
    return [expr {([dict get $second duty] - [dict get $first duty]) / $spacing}]
}

# |mean - 50| + 3 sigma, in points
proc mismatch_measure::duty_spread {duties} {
    lassign [statistics $duties] mean sigma
    return [expr {abs($mean - 50.0) + 3.0 * $sigma}]
}


# The points of an ASCII rawfile nearest the given values of its sweep, each as a dictionary of node voltages
# by node name.
proc mismatch_measure::raw_points {path sweeps} {
    if {![file exists $path]} {error "$path: no such rawfile"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count] || ![regexp {No\. Points:\s*(\d+)} $text -> points]} {
        error "$path: no counts of variables and points"
    }
    set start [string first "\nVariables:" $text]
    set values [string first "\nValues:" $text]
    if {$start < 0 || $values < 0} {error "$path: no Variables or Values section"}
    set names {}
    foreach line [split [string trim [string range $text [expr {$start + 11}] $values]] \n] {
        if {[llength $line] < 2} {error "$path: variable line '$line' has no name"}
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count} {error "$path: [llength $names] variables, not $count"}
    set numbers [string range $text [expr {$values + 8}] end]
    if {[llength $numbers] != $points * ($count + 1)} {
        error "$path: [llength $numbers] numbers, not $points points of $count variables and an index"
    }
    set best [lrepeat [llength $sweeps] -1]
    set distance [lrepeat [llength $sweeps] {}]
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * ($count + 1)}]
        if {[lindex $numbers $first] != $point} {error "$path: point $point is numbered [lindex $numbers $first]"}
        set sweep [lindex $numbers $first+1]
        if {![is_number $sweep]} {error "$path: point $point sweeps to '$sweep'"}
        for {set k 0} {$k < [llength $sweeps]} {incr k} {
            set gap [expr {abs($sweep - [lindex $sweeps $k])}]
            if {[lindex $best $k] < 0 || $gap < [lindex $distance $k]} {
                lset best $k $point
                lset distance $k $gap
            }
        }
    }
    set found {}
    foreach point $best {
        set first [expr {$point * ($count + 1) + 1}]
        set voltages [dict create]
        foreach name $names value [lrange $numbers $first [expr {$first + $count - 1}]] {
            if {![is_number $value]} {error "$path: $name holds '$value' at point $point"}
            if {[regexp {^v\((.*)\)$} $name -> node]} {dict set voltages $node $value}
        }
        lappend found $voltages
    }
    return $found
}

# Percent of a span that the strobe spends above a level, its crossings interpolated. For a strobe that repeats
# every period, over a whole number of periods, it is the duty; it also gives 0 or 100 % for one stuck at a
# level, and the mean for one that loses pulses.
proc mismatch_measure::high_fraction {table level from to} {
    set time [column $table time]
    set strobe [column $table v(strobe)]
    if {$from < [lindex $time 0] || $to > [lindex $time end] || $to <= $from} {error "$from to $to lies outside the run"}
    set high 0.0
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] y0 [lrange $strobe 0 end-1] y1 [lrange $strobe 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b <= $a} continue
        # part of [a, b] above the level, on the straight line between the samples
        if {$y0 >= $level && $y1 >= $level} {
            set high [expr {$high + $b - $a}]
        } elseif {$y0 < $level && $y1 < $level} {
            continue
        } else {
            set cross [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
            if {$y1 >= $level} {
                set high [expr {$high + max(0.0, $b - max($a, $cross))}]
            } else {
                set high [expr {$high + max(0.0, min($b, $cross) - $a)}]
            }
        }
    }
    return [expr {$high / ($to - $from) * 100.0}]
}

# The next vctl of a seed's servo to its target delay within one band, from its runs as {vctl delay}: secant
# steps through the last two runs, or from one run with the gain of the line without offsets (seconds a volt,
# negative). A run without a delay, whose strobe lost its pulses, steers halfway to the fast end, as the loop
# would raise vctl without feedback edges. Returns {done vctl delay}, {run vctl}, {search} where the target
# lies beyond the band's ends, or, unless the line is refused, {line vctl delay} with the run nearest the
# target where no run lies within the tolerance and the last two lie either side of the target, which is then
# taken on the line through them.
proc mismatch_measure::servo_step {runs target low high gain tolerance limit {line 1}} {
    set numbered {}
    foreach run $runs {
        lassign $run vctl delay
        if {$delay eq ""} continue
        if {![is_number $delay]} {error "the run at $vctl V gave '$delay', not a delay"}
        lappend numbered $run
    }
    if {[llength $numbered] == 0} {
        if {[llength $runs] >= $limit} {error "no run gave a delay in [llength $runs] runs"}
        set last [lindex $runs end 0]
        if {$last >= $high} {return search}
        return [list run [expr {($last + $high) / 2.0}]]
    }
    set best [lindex $numbered 0]
    foreach run $numbered {
        if {abs([lindex $run 1] - $target) < abs([lindex $best 1] - $target)} {set best $run}
    }
    if {abs([lindex $best 1] - $target) <= $tolerance} {return [list done {*}$best]}
    set at_low [lsearch -inline -index 0 -real $numbered $low]
    set at_high [lsearch -inline -index 0 -real $numbered $high]
    if {($at_low ne {} && [lindex $at_low 1] < $target) || ($at_high ne {} && [lindex $at_high 1] > $target)} {return search}
    if {$line && [llength $numbered] >= 2} {
        set before [lindex $numbered end-1 1]
        set last [lindex $numbered end 1]
        if {($before - $target) * ($last - $target) < 0} {return [list line {*}$best]}
    }
    if {[llength $runs] >= $limit} {
        error [format "no vctl within %.2f ps of %.1f ps after %d runs" [expr {$tolerance * 1e12}] [expr {$target * 1e12}] [llength $runs]]
    }
    lassign [lindex $numbered end] vb db
    if {$gain >= 0} {error "a line whose delay does not fall as vctl rises (gain $gain s/V)"}
    set next [expr {$vb + ($target - $db) / $gain}]
    if {[llength $numbered] >= 2} {
        lassign [lindex $numbered end-1] va da
        if {$da != $db && $va != $vb && ($db - $da) / ($vb - $va) < 0} {
            set next [expr {$vb + ($target - $db) * ($va - $vb) / ($da - $db)}]
        }
    }
    return [list run [expr {min(max($next, $low), $high)}]]
}

# User and system CPU seconds of a run from the file that /usr/bin/time -f '%U %S' writes, whose last line
# holds them after any note that the command failed.
proc mismatch_measure::cpu_seconds {path} {
    if {![file exists $path]} {error "$path: no such file"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set fields [lindex $lines end]
    if {[llength $fields] != 2 || ![is_number [lindex $fields 0]] || ![is_number [lindex $fields 1]]} {
        error "$path: '[lindex $lines end]' is not user and system seconds"
    }
    return [expr {[lindex $fields 0] + [lindex $fields 1]}]
}

# The part of the bench that a run belongs to, from its name.
proc mismatch_measure::run_part {name} {
    foreach {pattern part} {
        {^seed\d+_(low|middle|high)(_\S+)?$} pattern
        {^seed\d+_comparators(_\S+)?$} comparators
        {^nominal_points(_\S+)?$} points
        {^duty_\S+_search\d+(_\S+)?$} search
        {^duty_\S+_(nominal|slope)(_\S+)?$} nominal_strobe
        {^seed\d+_duty_\S+$} seed_strobe
    } {
        if {[regexp $pattern $name]} {return $part}
    }
    error "run $name belongs to no part of the bench"
}

# Newton iterations of a run, all its analyses together, as ngspice's rusage totiter prints them in its log.
# They do not swell with the machine's load as CPU time does.
proc mismatch_measure::iterations {log} {
    set counts [regexp -all -inline -line {^Total iterations = (\d+)$} $log]
    if {[llength $counts] != 2} {error "[expr {[llength $counts] / 2}] counts of total iterations in the log, not one"}
    return [lindex $counts 1]
}
