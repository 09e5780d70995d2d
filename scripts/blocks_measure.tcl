# Measurements of the blocks bench
namespace eval blocks {}
package require json::write

# Value of a sampled waveform at a time, linearly interpolated.
proc blocks::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "[format %.4g $time] s lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach next_time $times next $values {
        if {$next_time >= $time} {
            if {$next_time == $previous_time} {return $next}
            return [expr {$previous + ($next - $previous) * ($time - $previous_time) / ($next_time - $previous_time)}]
        }
        set previous_time $next_time
        set previous $next
    }
}

# Mean charge a cycle of a current over whole cycles, by the trapezoid rule between the samples.
proc blocks::charge_per_cycle {times currents from period cycles} {
    if {$cycles < 1} {error "no whole cycle to integrate"}
    set to [expr {$from + $cycles * $period}]
    set points [list [list $from [value_at $times $currents $from]]]
    foreach time $times current $currents {
        if {$time > $from && $time < $to} {lappend points [list $time $current]}
    }
    lappend points [list $to [value_at $times $currents $to]]
    set charge 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 i0
        lassign $second t1 i1
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    return [expr {$charge / $cycles}]
}

# First crossing of a level in a direction after a time, and last one before it
proc blocks::first_after {times values level direction time} {
    foreach crossing [measure::crossings $times $values $level $direction] {
        if {$crossing > $time} {return $crossing}
    }
    error "no $direction through [format %.3g $level] V after [format %.4g $time] s"
}

proc blocks::last_before {times values level direction time} {
    set found ""
    foreach crossing [measure::crossings $times $values $level $direction] {
        if {$crossing <= $time} {set found $crossing}
    }
    if {$found eq ""} {error "no $direction through [format %.3g $level] V before [format %.4g $time] s"}
    return $found
}

# First time from a given time on at which a waveform is at or beyond a level, low for fall and high for rise
proc blocks::settled_from {times values level direction time} {
    set now [value_at $times $values $time]
    if {($direction eq "fall" && $now <= $level) || ($direction eq "rise" && $now >= $level)} {return $time}
    return [first_after $times $values $level $direction $time]
}

# Mean delay from each start edge after a time to the first end edge that follows it within a period.
proc blocks::mean_delay {starts ends from period} {
    set delays {}
    foreach start $starts {
        if {$start < $from} continue
        set next ""
        foreach end $ends {
            if {$end > $start} {set next $end; break}
        }
        if {$next eq ""} break
        if {$next - $start >= $period} {error "no end edge within a period of the start edge at [format %.4g $start] s"}
        lappend delays [expr {$next - $start}]
    }
    if {[llength $delays] < 2} {error "fewer than two edge pairs after [format %.4g $from] s"}
    return [measure::mean $delays]
}

# Each period of the divided clock after a time, over the mean clock period of the same stretch.
proc blocks::divider_ratios {clock_rises divided_rises from} {
    set divided [lmap rise $divided_rises {expr {$rise >= $from ? $rise : [continue]}}]
    if {[llength $divided] < 3} {error "fewer than two divided periods after [format %.4g $from] s"}
    set clocks [lmap rise $clock_rises {
        expr {$rise >= [lindex $divided 0] - 1e-15 && $rise <= [lindex $divided end] + 1e-15 ? $rise : [continue]}
    }]
    if {[llength $clocks] < 2} {error "no clock period within the divided periods"}
    set period [expr {([lindex $clocks end] - [lindex $clocks 0]) / ([llength $clocks] - 1)}]
    return [lmap first [lrange $divided 0 end-1] second [lrange $divided 1 end] {expr {($second - $first) / $period}}]
}

# The value farthest from a target, and of two as far, the first.
proc blocks::farthest {values target} {
    if {[llength $values] == 0} {error "no values"}
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($worst - $target)} {set worst $value}
    }
    return $worst
}

# Select window of every change of sel between two times. waves holds time and the waveforms clock4, sel, clkd,
# clk_mux, clkd_mux, select, select_bar, clk_stack and clkd_stack. The flop is to fire on the first fall of
# clkd after sel arrives. Select may start to move once clkd_mux is below 10 % of vdd, and select, select_bar
# and the stack node of the gate it opens must have settled to 90 % before clk_mux or clkd_mux next reaches
# 10 %. The slack of a change is the smaller margin at either end.
proc blocks::select_window {waves vdd from to} {
    foreach name {time clock4 sel clkd clk_mux clkd_mux select select_bar clk_stack clkd_stack} {
        if {![dict exists $waves $name]} {error "no $name waveform"}
    }
    set time [dict get $waves time]
    set half [expr {$vdd / 2}]
    set low [expr {$vdd / 10}]
    set high [expr {$vdd * 9 / 10}]
    set other {rise fall fall rise}
    set changes {}
    foreach direction {rise fall} {
        foreach arrival [measure::crossings $time [dict get $waves sel] $half $direction] {
            if {$arrival >= $from && $arrival <= $to} {lappend changes [list $arrival $direction]}
        }
    }
    set directions [lsort -unique [lmap change $changes {lindex $change 1}]]
    if {$directions ne {fall rise}} {
        error "sel does not both rise and fall between [format %.4g $from] and [format %.4g $to] s"
    }

    set results {}
    foreach change [lsort -real -index 0 $changes] {
        lassign $change arrival direction
        set opposite [dict get $other $direction]
        set clock4 [last_before $time [dict get $waves clock4] $half rise $arrival]
        set fire [first_after $time [dict get $waves clkd] $half fall $arrival]
        set falls [measure::crossings $time [dict get $waves clkd_mux] $low fall]
        set inputs_low [lindex $falls [measure::nearest $falls $fire]]

        set select_middle [first_after $time [dict get $waves select] $half $direction $arrival]
        set bar_middle [first_after $time [dict get $waves select_bar] $half $opposite $arrival]
        set start_level [expr {$direction eq "rise" ? $low : $high}]
        set bar_level [expr {$direction eq "rise" ? $high : $low}]
        set start [expr {min([last_before $time [dict get $waves select] $start_level $direction $select_middle],
            [last_before $time [dict get $waves select_bar] $bar_level $opposite $bar_middle])}]

        set ends [list \
            [first_after $time [dict get $waves select] $bar_level $direction $select_middle] \
            [first_after $time [dict get $waves select_bar] $start_level $opposite $bar_middle]]
        if {$direction eq "rise"} {
            lappend ends [settled_from $time [dict get $waves clkd_stack] $low fall $select_middle]
        } else {
            lappend ends [settled_from $time [dict get $waves clk_stack] $low fall $bar_middle]
        }
        set next_rise [expr {min([first_after $time [dict get $waves clk_mux] $low rise $inputs_low],
            [first_after $time [dict get $waves clkd_mux] $low rise $inputs_low])}]

        set start_margin [expr {$start - $inputs_low}]
        set end_slack [expr {$next_rise - [tcl::mathfunc::max {*}$ends]}]
        lappend results [dict create direction $direction arrival [expr {$arrival - $clock4}] \
            clock_to_output [expr {$select_middle - $fire}] start_margin $start_margin end_slack $end_slack \
            slack [expr {min($start_margin, $end_slack)}]]
    }
    return $results
}

# The smallest of one field over the changes of one direction, or of all
proc blocks::least {results field {direction ""}} {
    set values {}
    foreach result $results {
        if {$direction eq "" || [dict get $result direction] eq $direction} {lappend values [dict get $result $field]}
    }
    if {[llength $values] == 0} {error "no select change [expr {$direction eq "" ? "" : "that ${direction}s "}]to measure"}
    return [tcl::mathfunc::min {*}$values]
}

proc blocks::greatest {results field} {
    return [tcl::mathfunc::max {*}[lmap result $results {dict get $result $field}]]
}

# Lines of the DC deck's output: "bias NAME VALUE", and "settled B T V CURRENT OFFSET PGATE", "up B T V CURRENT"
# and "down B T V CURRENT" for every band, trim and control point. Any other line that starts with one of
# these words, or a missing or repeated point, fails.
proc blocks::dc_results {log voltages} {
    set fields {bias 3 settled 7 up 5 down 5}
    set results [dict create bias {} settled {} up {} down {}]
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        if {![dict exists $fields $tag]} continue
        if {[llength $words] != [dict get $fields $tag]} {error "unparsed line '$line'"}
        if {$tag eq "bias"} {
            lassign $words - name value
            if {![string is double -strict $value]} {error "unparsed line '$line'"}
            if {[dict exists $results bias $name]} {error "bias $name given twice"}
            dict set results bias $name $value
            continue
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {error "unparsed line '$line'"}
        }
        lassign $words - band trim voltage
        if {$band ni {0 1 2 3} || $trim ni {0 1 2 3}} {error "line '$line' names no band and trim"}
        set index -1
        for {set candidate 0} {$candidate < [llength $voltages]} {incr candidate} {
            if {abs([lindex $voltages $candidate] - $voltage) < 1e-6} {set index $candidate}
        }
        if {$index < 0} {error "line '$line' is at no control point"}
        set key [list $band $trim $index]
        if {[dict exists $results $tag $key]} {error "$tag point band $band trim $trim vctl $voltage given twice"}
        dict set results $tag $key [lrange $words 4 end]
    }
    foreach name {vhigh vhigh_in vlow_in vlow vfast nbias} {
        if {![dict exists $results bias $name]} {error "no bias $name"}
    }
    foreach tag {settled up down} {
        foreach band {0 1 2 3} {
            foreach trim {0 1 2 3} {
                for {set index 0} {$index < [llength $voltages]} {incr index} {
                    if {![dict exists $results $tag [list $band $trim $index]]} {
                        error "no $tag point at band $band trim $trim vctl [lindex $voltages $index]"
                    }
                }
            }
        }
    }
    return $results
}

# Source and sink currents into vctl at each point, less the current with both in the dump. up is the current
# pushed into vctl with up on, down the current drawn out with dn on, and both must be positive.
proc blocks::pump_currents {results} {
    set currents {}
    dict for {key values} [dict get $results settled] {
        lassign $values settled offset gate
        set up [expr {[lindex [dict get $results up $key] 0] - $settled}]
        set down [expr {$settled - [lindex [dict get $results down $key] 0]}]
        lassign $key band trim index
        if {$up <= 0} {error "up draws current out of vctl at band $band trim $trim point $index"}
        if {$down <= 0} {error "dn pushes current into vctl at band $band trim $trim point $index"}
        dict set currents $key [dict create up $up down $down ratio [expr {$up / $down}] offset $offset]
    }
    return $currents
}

proc blocks::field_range {currents field} {
    set values [lmap {key value} $currents {dict get $value $field}]
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

proc blocks::json_numbers {values} {
    return [json::write array {*}[lmap value $values {format %.6g $value}]]
}

# The model's pump table: up and down current at each control point, for every band and trim.
proc blocks::pump_table {currents voltages} {
    foreach name {up down} {
        set pairs {}
        foreach band {0 1 2 3} {
            foreach trim {0 1 2 3} {
                set row {}
                for {set index 0} {$index < [llength $voltages]} {incr index} {
                    if {![dict exists $currents [list $band $trim $index]]} {
                        error "no pump current at band $band, trim $trim, point $index"
                    }
                    lappend row [dict get $currents [list $band $trim $index] $name]
                }
                lappend pairs "$band,$trim" [json_numbers $row]
            }
        }
        set table($name) [json::write object {*}$pairs]
    }
    return [json::write object vctl [json_numbers $voltages] up $table(up) down $table(down)]
}

proc blocks::thresholds_table {bias} {
    return [json::write object vhigh [dict get $bias vhigh] vlow [dict get $bias vlow] \
        vhigh_in [dict get $bias vhigh_in] vlow_in [dict get $bias vlow_in]]
}
