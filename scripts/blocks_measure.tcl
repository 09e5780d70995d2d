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

# TD, from the selector's two mux inputs in the timing deck's 2 GHz run
proc blocks::td {table level from} {
    set time [dict get $table time]
    return [mean_delay [measure::crossings $time [dict get $table v(xselector.clk_mux)] $level rise] \
        [measure::crossings $time [dict get $table v(xselector.clkd_mux)] $level rise] $from 500e-12]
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
# and "down B T V CURRENT" for every band and trim of settings ({band trim} pairs, every band and trim where
# none are given) and control point. Any other line that starts with one of these words, a point of no
# setting, or a missing or repeated point, fails.
proc blocks::dc_results {log voltages {settings ""}} {
    variable trims
    if {$settings eq ""} {
        foreach band {0 1 2 3} {
            foreach trim $trims {lappend settings [list $band $trim]}
        }
    }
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
        if {[list $band $trim] ni $settings} {error "line '$line' names no band and trim of the deck"}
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
        foreach setting $settings {
            lassign $setting band trim
            for {set index 0} {$index < [llength $voltages]} {incr index} {
                if {![dict exists $results $tag [list $band $trim $index]]} {
                    error "no $tag point at band $band trim $trim vctl [lindex $voltages $index]"
                }
            }
        }
    }
    return $results
}

# Currents at every band and trim from band 0 at every trim and the other bands at one reference trim: the
# trim legs copy whatever current the band legs set, so a band's current at a trim is its current at the
# reference times band 0's ratio between the two trims, for up and down alike. The dump's offset of the
# reference trim stands for the band's other trims.
proc blocks::composed_currents {currents voltages reference} {
    variable trims
    set composed $currents
    foreach band {1 2 3} {
        foreach trim $trims {
            for {set index 0} {$index < [llength $voltages]} {incr index} {
                foreach key [list [list 0 $trim $index] [list 0 $reference $index] [list $band $reference $index]] {
                    if {![dict exists $currents $key]} {error "no pump current at band [lindex $key 0], trim [lindex $key 1], point $index"}
                }
                if {[dict exists $currents [list $band $trim $index]]} continue
                set value [dict get $currents [list $band $reference $index]]
                foreach name {up down} {
                    dict set value $name [expr {[dict get $value $name] * [dict get $currents [list 0 $trim $index] $name] /
                        [dict get $currents [list 0 $reference $index] $name]}]
                }
                dict set value ratio [expr {[dict get $value up] / [dict get $value down]}]
                dict set composed [list $band $trim $index] $value
            }
        }
    }
    return $composed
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

# Trim steps from the mean of the up and down currents, at each band and control point: the greatest and
# least ratio of a trim's current to the trim below it, and the least ratio of the last trim's current to the
# first's. Each comes with its band, trim and point.
proc blocks::trim_steps {currents voltages} {
    variable trims
    set worst [dict create step_max {} step_min {} range_min {}]
    foreach band {0 1 2 3} {
        for {set index 0} {$index < [llength $voltages]} {incr index} {
            set row {}
            foreach trim $trims {
                if {![dict exists $currents [list $band $trim $index]]} {
                    error "no pump current at band $band, trim $trim, point $index"
                }
                set value [dict get $currents [list $band $trim $index]]
                set current [expr {([dict get $value up] + [dict get $value down]) / 2.0}]
                if {$current <= 0} {error "no positive pump current at band $band, trim $trim, point $index"}
                lappend row $current
            }
            foreach trim [lrange $trims 1 end] below [lrange $row 0 end-1] above [lrange $row 1 end] {
                set step [expr {$above / $below}]
                set where [list $band $trim $index]
                if {[dict get $worst step_max] eq "" || $step > [lindex [dict get $worst step_max] 0]} {
                    dict set worst step_max [list $step $where]
                }
                if {[dict get $worst step_min] eq "" || $step < [lindex [dict get $worst step_min] 0]} {
                    dict set worst step_min [list $step $where]
                }
            }
            set range [expr {[lindex $row end] / [lindex $row 0]}]
            if {[dict get $worst range_min] eq "" || $range < [lindex [dict get $worst range_min] 0]} {
                dict set worst range_min [list $range [list $band [lindex $trims end] $index]]
            }
        }
    }
    return $worst
}

# The model's pump table: up and down current at each control point, for every band and trim.
proc blocks::pump_table {currents voltages} {
    variable trims
    foreach name {up down} {
        set pairs {}
        foreach band {0 1 2 3} {
            foreach trim $trims {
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

# Strobe rises paired with clock rises by count from the first clock rise, as delays at clock rises 0 to last,
# or none where the strobe rises fewer times after the first clock rise.
proc blocks::paired_delays {clock_rises strobe_rises last} {
    if {[llength $clock_rises] < $last + 1} {error "the clock rises [llength $clock_rises] times, not [expr {$last + 1}]"}
    set first [lindex $clock_rises 0]
    set strobes [lmap rise $strobe_rises {expr {$rise > $first ? $rise : [continue]}}]
    if {[llength $strobes] < $last + 1} {return {}}
    return [lmap strobe [lrange $strobes 0 $last] clock [lrange $clock_rises 0 $last] {expr {$strobe - $clock}}]
}

# Delay of a line copy run from its operating point: strobe rises paired with clock rises by count from the
# first clock rise on, read at clock rise number last (counted from 0), after the line has left its DC
# state. The rise before it must give the same delay within tolerance. The result is {delay reason}, delay
# null where that strobe rise is missing, where either delay is 1.5 periods or more, or where they differ.
proc blocks::line_delay {clock_rises strobe_rises period tolerance last} {
    if {$last < 1} {error "a line delay is read at the second clock rise or later"}
    set delays [paired_delays $clock_rises $strobe_rises $last]
    if {[llength $delays] == 0} {return [list null "no edge"]}
    lassign [lrange $delays end-1 end] early late
    if {max($early, $late) >= 1.5 * $period || min($early, $late) <= 0} {return [list null "beyond 1.5 periods"]}
    if {abs($early - $late) > $tolerance} {return [list null unsteady]}
    return [list $late ""]
}

# Straight-line value of a table at x, null outside its valid points. Points with a null value count only
# up to the first one, seen from the start of the lists.
proc blocks::table_at {xs ys x} {
    set points {}
    foreach x0 $xs y0 $ys {
        if {$y0 eq "null"} break
        lappend points $x0 $y0
    }
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {($x - $x0) * ($x - $x1) <= 0} {
            if {$x1 == $x0} {return $y0}
            return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    return null
}

# vctl moved onto a level of the sweep within 1 uV of it. The line's levels are written with six digits and
# the acceptance thresholds moved by the offsets are not, so a threshold can fall just past its level, and
# past a level whose neighbour has no delay the table gives none.
proc blocks::on_level {sweep vctl} {
    foreach level [lindex $sweep 0] {
        if {abs($vctl - $level) <= 1e-6} {return $level}
    }
    return $vctl
}

# A band's sweep at one clock, as vctl rising and delay, turned to run from the fast end (vhigh) down.
proc blocks::from_fast_end {sweep} {
    lassign $sweep vctls delays
    return [list [lreverse $vctls] [lreverse $delays]]
}

# vctl at which a band's line gives a delay, or null where its valid points do not reach it. The delay must
# fall as vctl rises.
proc blocks::holds {sweep target} {
    lassign [from_fast_end $sweep] vctls delays
    set valid {}
    foreach vctl $vctls delay $delays {
        if {$delay eq "null"} break
        if {[llength $valid] > 0 && $delay <= [lindex $valid end]} {
            error "the line's delay does not rise as vctl falls ([format %.1f [expr {$delay * 1e12}]] ps at $vctl V)"
        }
        lappend valid $delay
    }
    if {[llength $valid] < 2} {return null}
    return [table_at [lrange $delays 0 [llength $valid]-1] [lrange $vctls 0 [llength $valid]-1] $target]
}

# Span, band overlap, the clocks each band serves and the line gain. sweeps maps a clock in Hz to a dict of
# band to {vctls delays}, vctl rising. A band serves a clock when it holds both the code-0 and the code-63
# target, T and T + 63/64 TD. The span's ends are the shortest and the longest delays of the bands at the
# clocks they serve. The overlap of two adjacent bands is the slower end of the faster band less the faster
# end of the slower one, each band at the clock it serves, with vctl at the acceptance thresholds moved
# inward by the comparators' offsets. offsets holds above and below, both inward and positive. A figure that
# cannot be made is empty, with the reason under problems.
proc blocks::line_figures {sweeps td thresholds offsets} {
    set inner_high [expr {[dict get $thresholds vhigh_in] - [dict get $offsets above]}]
    set inner_low [expr {[dict get $thresholds vlow_in] + [dict get $offsets below]}]
    if {$inner_low >= $inner_high} {error "the acceptance thresholds less the offsets leave no range"}
    set served {}
    set shortest {}
    set longest {}
    set overlaps {}
    set gains {}
    dict for {clock bands} $sweeps {
        set period [expr {1.0 / $clock}]
        set bands_sorted [lsort -integer [dict keys $bands]]
        set serving {}
        foreach band $bands_sorted {
            set sweep [dict get $bands $band]
            lassign [from_fast_end $sweep] vctls delays
            set valid [lmap delay $delays {expr {$delay eq "null" ? [break] : $delay}}]
            if {[llength $valid] >= 2} {
                set count [llength $valid]
                dict set gains $band $clock [expr {([lindex $valid end] - [lindex $valid 0]) / ([lindex $vctls 0] - [lindex $vctls $count-1])}]
            }
            if {[holds $sweep $period] ne "null" && [holds $sweep [expr {$period + 63 / 64.0 * $td}]] ne "null"} {
                lappend served [list $band $clock]
                lappend serving $band
                lappend shortest [list [lindex $valid 0] $band $clock]
                lappend longest [list [lindex $valid end] $band $clock]
            }
        }
        foreach faster [lrange $bands_sorted 0 end-1] slower [lrange $bands_sorted 1 end] {
            if {$faster ni $serving || $slower ni $serving} continue
            set slow_end [table_at {*}[from_fast_end [dict get $bands $faster]] [on_level [dict get $bands $faster] $inner_low]]
            set fast_end [table_at {*}[from_fast_end [dict get $bands $slower]] [on_level [dict get $bands $slower] $inner_high]]
            if {$slow_end ne "null" && $fast_end ne "null"} {
                lappend overlaps [list [expr {$slow_end - $fast_end}] $faster $slower $clock]
            }
        }
    }
    set problems {}
    if {[llength $served] == 0} {lappend problems "span: no band serves any clock"}
    foreach clock [dict keys $sweeps] {
        if {$clock ni [lmap pair $served {lindex $pair 1}]} {lappend problems "no band serves [format %.1f [expr {$clock / 1e9}]] GHz"}
    }
    set pairs [lsort -unique [lmap overlap $overlaps {lrange $overlap 1 2}]]
    set bands_all [lsort -unique -integer [concat {*}[lmap {clock bands} $sweeps {dict keys $bands}]]]
    set overlap [lindex [lsort -real -index 0 $overlaps] 0]
    foreach faster [lrange $bands_all 0 end-1] slower [lrange $bands_all 1 end] {
        if {[list $faster $slower] ni $pairs} {
            lappend problems "band overlap: bands $faster and $slower serve no clock together where both pass the acceptance thresholds"
            set overlap ""
        }
    }
    return [dict create served $served gains $gains problems $problems \
        span_min [lindex [lsort -real -index 0 $shortest] 0] \
        span_max [lindex [lsort -real -index 0 -decreasing $longest] 0] \
        overlap $overlap inner_high $inner_high inner_low $inner_low]
}

# Lock point of a code at a clock: the fastest band that serves the clock with both ends of the code range
# inside the acceptance thresholds, as calibration picks it, else the fastest that serves it at all. The
# result is {band vctl}.
proc blocks::lock_point {sweeps served clock code td thresholds} {
    set bands [lsort -integer [lmap pair $served {expr {[lindex $pair 1] == $clock ? [lindex $pair 0] : [continue]}}]]
    if {[llength $bands] == 0} {error "no band serves [format %.1f [expr {$clock / 1e9}]] GHz"}
    set period [expr {1.0 / $clock}]
    set chosen [lindex $bands 0]
    foreach band $bands {
        set sweep [dict get $sweeps $clock $band]
        set ends [list [holds $sweep $period] [holds $sweep [expr {$period + 63 / 64.0 * $td}]]]
        if {"null" ni $ends && [tcl::mathfunc::max {*}$ends] <= [dict get $thresholds vhigh_in]
            && [tcl::mathfunc::min {*}$ends] >= [dict get $thresholds vlow_in]} {
            set chosen $band
            break
        }
    }
    return [list $chosen [holds [dict get $sweeps $clock $chosen] [expr {$period + $code / 64.0 * $td}]]]
}

# Middles of the gaps where a band stops passing: points holds {level results} from the fast end, results
# the {delay reason} of each band. For each band, the gap after its last level that passes, counted from the
# fast end, when another level follows. The result is a list of {middle bands}, from the fast end, each
# middle once with the bands whose gap it is.
proc blocks::fill_levels {points} {
    set count [llength [lindex $points 0 1]]
    set fills [dict create]
    for {set band 0} {$band < $count} {incr band} {
        set last -1
        foreach point $points {
            if {[lindex $point 1 $band 0] eq "null"} break
            incr last
        }
        if {$last >= 0 && $last < [llength $points] - 1} {
            dict lappend fills [format %.6g [expr {([lindex $points $last 0] + [lindex $points $last+1 0]) / 2.0}]] $band
        }
    }
    return [lsort -real -decreasing -index 0 [lmap {middle bands} $fills {list $middle $bands}]]
}

# The result of a band at a level that was not run for it: the straight line between the two levels around
# it where the band passes both, counted from the fast end up to its first null, and null beyond that.
# points holds {level results} from the fast end.
proc blocks::between {points band level} {
    set passed {}
    foreach point $points {
        if {[lindex $point 1 $band 0] eq "null"} break
        lappend passed [lindex $point 0] [lindex $point 1 $band 0]
    }
    set value [table_at [lmap {x y} $passed {set x}] [lmap {x y} $passed {set y}] $level]
    return [list $value [expr {$value eq "null" ? "past the band's last level that passes" : "between levels"}]]
}

# A decimal number, which nan and inf are not
proc blocks::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Lines of the pump deck in standby: "standby VCTL CURRENT" at every control point and "preset VCTL CURRENT"
# on either side of vfast.
proc blocks::standby_results {log voltages} {
    set results [dict create standby {} preset {}]
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        if {$tag ni {standby preset}} continue
        if {[llength $words] != 3 || ![number [lindex $words 1]] || ![number [lindex $words 2]]} {
            error "unparsed line '$line'"
        }
        lassign $words - key value
        if {$tag eq "standby"} {
            set at [lsearch -exact [lmap voltage $voltages {expr {abs($voltage - $key) < 1e-6}}] 1]
            if {$at < 0} {error "line '$line' is at no control point"}
            set key [lindex $voltages $at]
        }
        if {[dict exists $results $tag $key]} {error "$tag $key given twice"}
        dict set results $tag $key $value
    }
    if {[dict size [dict get $results standby]] != [llength $voltages]} {
        error "[dict size [dict get $results standby]] standby points, not [llength $voltages]"
    }
    if {[dict size [dict get $results preset]] != 2} {error "[dict size [dict get $results preset]] preset points, not 2"}
    return $results
}

# Current out of vctl in standby: the current into the held vctl at the point where it is largest, less
# what the bench's shunt of vctl draws.
proc blocks::standby_leakage {points shunt} {
    set worst ""
    dict for {vctl current} $points {
        set leakage [expr {-$current - $vctl / $shunt}]
        if {$worst eq "" || abs($leakage) > abs($worst)} {set worst $leakage}
    }
    return $worst
}

# Time constant of the preset: the loop capacitance over the slope of the current out of vctl against
# vctl. The slope takes in the buffer of vfast, which the held vctl pulls along.
proc blocks::preset_time_constant {points capacitance} {
    lassign [lsort -real -stride 2 -index 0 $points] low low_current high high_current
    set conductance [expr {-($high_current - $low_current) / ($high - $low)}]
    if {$conductance <= 0} {error "the preset switch does not pull vctl toward vfast"}
    return [expr {$capacitance / $conductance}]
}

# Loop capacitance of the pump's netlist: the capacitor from vctl to vss, written as {value*cscale}.
proc blocks::loop_capacitance {netlist cscale} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -- {\.subckt\s+pump\s.*?\n\.ends} $text body]} {error "$netlist has no subcircuit pump"}
    set found {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase C* [lindex $words 0]] && [lsort [lrange $words 1 2]] eq {vctl vss}} {
            lappend found [lindex $words 3]
        }
    }
    if {[llength $found] != 1} {error "the pump has [llength $found] capacitors from vctl to vss, not one"}
    set units {f 1e-15 p 1e-12 n 1e-9}
    if {![regexp {^\{([0-9.]+)([fpn])\*cscale\}$} [lindex $found 0] -> value unit]} {
        error "the loop capacitor's value '[lindex $found 0]' is not of the form {value*cscale}"
    }
    return [expr {$value * [dict get $units $unit] * $cscale}]
}

# A comparator's trip point less its threshold, from a DC sweep of vctl: the one crossing of half the
# supply in the given direction.
proc blocks::comparator_offset {table output threshold level direction} {
    foreach name [list v(vctl) $output $threshold] {
        if {![dict exists $table $name]} {error "the comparator sweep has no $name"}
    }
    set trips [measure::crossings [dict get $table v(vctl)] [dict get $table $output] $level $direction]
    if {[llength $trips] != 1} {error "$output crosses [llength $trips] times in the sweep, not once"}
    return [expr {[lindex $trips 0] - [measure::mean [dict get $table $threshold]]}]
}

# |mean| + 3 sigma of a sample, sigma with n - 1
proc blocks::spread {values} {
    set count [llength $values]
    if {$count < 2} {error "a spread of fewer than two values"}
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [expr {abs($mean) + 3.0 * sqrt($sum / ($count - 1))}]
}

# Lock errors of one run of the lock pattern, as the mismatch bench reads them (mismatch_measure, which the
# bench sources). pattern is the deck's lock_pattern_setup. The rise of vctl over each cycle's window is its
# charge over the loop capacitor, and the offset of the feedback is read at the PFD's inputs, plus TD with
# sel high. A line through the two cycles of each sel gives the charge against offset, and a code's lock
# point is where the mix of the two lines is zero. The result holds the lock error (lock point less
# code/64 TD) of each code, the up and down currents as the slopes of the two lines times the capacitance,
# and fixed, the charge of a sel-low cycle whose feedback meets the clock edge. A pump whose up current falls
# as the feedback lags has no lock point at the low codes, and its result holds locked 0 and no errors. One
# whose down current does so, or both, fails, since ref and fbk read the other way round look the same.
proc blocks::lock_pattern {table pattern level codes shunt capacitance} {
    foreach key {td cycles windows window} {
        if {![dict exists $pattern $key]} {error "the lock pattern has no $key"}
    }
    set td [dict get $pattern td]
    set windows [dict get $pattern windows]
    set window [dict get $pattern window]
    lassign [mismatch_measure::pattern_lines $table [dict get $pattern cycles] $windows $window $td $level $shunt \
        $capacitance] lines(0) lines(1)
    set up [expr {[lindex $lines(0) 0] * $capacitance}]
    set down [expr {[lindex $lines(1) 0] * $capacitance}]
    if {$down <= 0} {
        error [format "charge falls as the feedback lags with sel high (up %.4g A, down %.4g A)" $up $down]
    }
    set errors [dict create]
    set locked [expr {$up > 0}]
    if {$locked} {
        foreach code $codes {
            set fraction [expr {$code / 64.0}]
            dict set errors $code [expr {[mismatch_measure::lock_offset $fraction $lines(0) $lines(1)] - $fraction * $td}]
        }
    }
    return [dict create errors $errors locked $locked up $up down $down fixed [expr {[lindex $lines(0) 1] * $capacitance}]]
}

# The lock errors of codes 0, 32 and 63 split into the part that moves every code alike and the relative
# up/down error e that gives the rest. A relative error e with a fixed charge moves code p = code/64 by
#     err(p) = (err(0) (1 + e) - e p (1 - p) TD) / (1 + e (1 - p))
# which is the model's -(e (p (1 - p) TD + reset delay) + fixed charge / current) / (1 + e (1 - p)) with the
# fixed charge and the reset delay's share both taken from err(0). e is the one that gives code 32 the bow
# measured from the straight line between codes 0 and 63, the end-point INL there, and of the roots of the
# quadratic that gives it the one nearest zero. The result is {e fixed}, fixed being err(0).
proc blocks::lock_error_parts {errors td} {
    foreach code {0 32 63} {
        if {![dict exists $errors $code]} {error "no lock error at code $code"}
        if {![number [dict get $errors $code]]} {error "the lock error at code $code is '[dict get $errors $code]'"}
    }
    if {![number $td] || $td <= 0} {error "'$td' is not a TD"}
    set first [dict get $errors 0]
    set weight [expr {32.0 / 63.0}]
    set bow [expr {[dict get $errors 32] - $first - $weight * ([dict get $errors 63] - $first)}]
    set middle 0.5
    set last [expr {63.0 / 64.0}]
    # bow = e (A / (1 + e u) - B / (1 + e v))
    set a [expr {$middle * ($first - (1.0 - $middle) * $td)}]
    set b [expr {$weight * $last * ($first - (1.0 - $last) * $td)}]
    set u [expr {1.0 - $middle}]
    set v [expr {1.0 - $last}]
    set square [expr {$bow * $u * $v - $a * $v + $b * $u}]
    set linear [expr {$bow * ($u + $v) - $a + $b}]
    set roots {}
    if {abs($square) < 1e-9 * abs($linear)} {
        if {$linear != 0} {lappend roots [expr {-$bow / $linear}]}
    } else {
        set discriminant [expr {$linear * $linear - 4.0 * $square * $bow}]
        if {$discriminant >= 0} {
            set root [expr {sqrt($discriminant)}]
            set q [expr {-0.5 * ($linear + ($linear >= 0 ? $root : -$root))}]
            if {$q != 0} {lappend roots [expr {$q / $square}] [expr {$bow / $q}]}
        }
    }
    set best ""
    foreach root $roots {
        if {1.0 + $root * $u <= 0 || 1.0 + $root * $v <= 0} continue
        if {$best eq "" || abs($root) < abs($best)} {set best $root}
    }
    if {$best eq ""} {
        error [format "no up/down error gives a bow of %.4g ps at code 32 with TD %.4g ps" [expr {$bow * 1e12}] [expr {$td * 1e12}]]
    }
    return [list $best $first]
}

# |mean| + 3 sigma of each point's values over the seeds, the worst point's as {value point}. values maps a
# point to its list over the seeds.
proc blocks::worst_spread {values} {
    set worst ""
    dict for {point list} $values {
        set value [spread $list]
        if {$worst eq "" || $value > [lindex $worst 0]} {set worst [list $value $point]}
    }
    if {$worst eq ""} {error "no values"}
    return $worst
}

# Start-up: from the enable's rise through half the supply to the first time the current reaches 90 % of
# its final value, the mean over the last tenth of the run, which must hold within 2 % over that tenth.
proc blocks::startup_time {times enable current level} {
    set edges [measure::crossings $times $enable $level rise]
    if {[llength $edges] != 1} {error "enable rises [llength $edges] times, not once"}
    set tail_start [expr {[lindex $times end] - 0.1 * ([lindex $times end] - [lindex $times 0])}]
    set tail [lmap time $times value $current {expr {$time >= $tail_start ? $value : [continue]}}]
    set final [measure::mean $tail]
    if {$final <= 0} {error "no current at the end of the start-up run"}
    foreach value $tail {
        if {abs($value - $final) > 0.02 * $final} {error "the current has not settled by the end of the start-up run"}
    }
    foreach crossing [measure::crossings $times $current [expr {0.9 * $final}] rise] {
        if {$crossing > [lindex $edges 0]} {return [expr {$crossing - [lindex $edges 0]}]}
    }
    error "the current never reaches 90 % of its final value after enable"
}

# Shift of the first reference edge after each select change against the steady delay of the same state.
# changes holds {time direction} of select, rise for the delayed input. Each reference edge's delay is
# taken from the last clock rise before it.
proc blocks::first_edge_shifts {clock_rises ref_rises changes from} {
    set changes [lsort -real -index 0 $changes]
    set firsts {rise {} fall {}}
    set steady {rise {} fall {}}
    set seen {}
    foreach ref $ref_rises {
        if {$ref < $from} continue
        set clock ""
        foreach rise $clock_rises {
            if {$rise < $ref} {set clock $rise}
        }
        if {$clock eq ""} continue
        set state ""
        set change_time ""
        foreach change $changes {
            if {[lindex $change 0] < $ref} {lassign $change change_time state}
        }
        if {$state eq ""} continue
        set delay [expr {$ref - $clock}]
        if {$change_time ni $seen} {
            lappend seen $change_time
            if {$change_time >= $from} {dict lappend firsts $state $delay}
        } else {
            dict lappend steady $state $delay
        }
    }
    set shifts {}
    foreach state {rise fall} {
        if {[llength [dict get $firsts $state]] == 0 || [llength [dict get $steady $state]] == 0} {
            error "no select change that ${state}s with steady edges around it"
        }
        dict set shifts $state [expr {[measure::mean [dict get $firsts $state]] - [measure::mean [dict get $steady $state]]}]
    }
    return $shifts
}

# A DC sweep written by wrdata with wr_singlescale and wr_vecnames, as a dict of vector to values with the
# swept source under sweep.
proc blocks::read_sweep {path} {
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    if {[lindex $names 0] ne "v-sweep" || [llength $names] < 2} {error "$path: no swept vector names in its first line"}
    set table [dict create]
    foreach name [lreplace $names 0 0 sweep] {dict set table $name {}}
    foreach row $rows {
        set values [regexp -all -inline {\S+} $row]
        if {[llength $values] != [llength $names]} {error "$path: the row '$row' has [llength $values] fields, not [llength $names]"}
        foreach name [lreplace $names 0 0 sweep] value $values {
            if {![number $value]} {error "$path: '$value' is not a number"}
            dict lappend table $name $value
        }
    }
    if {[llength [dict get $table sweep]] < 2} {error "$path: fewer than two points"}
    # a sweep made from the top down
    if {[lindex [dict get $table sweep] 0] > [lindex [dict get $table sweep] end]} {
        dict for {name values} $table {dict set table $name [lreverse $values]}
    }
    return $table
}

# Duty of the strobe in percent over its last whole period, from its third-last rise after the first clock
# rise, which must have at least count rises. The period before must give the same duty within half a
# point, or the strobe has not settled.
proc blocks::settled_duty {times clock strobe level count} {
    set first [lindex [measure::crossings $times $clock $level rise] 0]
    if {$first eq ""} {error "the clock never rises"}
    set rises [lmap rise [measure::crossings $times $strobe $level rise] {expr {$rise > $first ? $rise : [continue]}}]
    if {[llength $rises] < $count} {error "the strobe rises [llength $rises] times, not $count"}
    lassign [measure::duty_range $rises [measure::crossings $times $strobe $level fall] [lindex $rises end-2] [lindex $rises end]] \
        least greatest
    if {$greatest - $least > 0.5} {error [format "the duty moves by %.2f points between the last two periods" [expr {$greatest - $least}]]}
    set falls [measure::crossings $times $strobe $level fall]
    set fall [lindex $falls [measure::nearest $falls [expr {([lindex $rises end-1] + [lindex $rises end]) / 2.0}]]]
    return [expr {100.0 * ($fall - [lindex $rises end-1]) / ([lindex $rises end] - [lindex $rises end-1])}]
}

# Delay change over supply change, from delays with the supply a step above (high) and below (low) vdd
proc blocks::supply_slope {delays step} {
    foreach side {high low} {
        if {![dict exists $delays $side]} {error "no delay with the supply $side"}
    }
    return [expr {([dict get $delays high] - [dict get $delays low]) / (2.0 * $step)}]
}

# How a level of a band runs at a clock, given the results so far, results mapping {band clock index} to
# {delay reason}, started the keys already run or running, and clocks from the fastest: wait, for the level
# before it at this clock or for this level at the next faster clock; none, where it has run or the level
# before it gave no delay; single, where the next faster clock gave this level a steady delay, so that one
# delay a run suffices; and full otherwise.
proc blocks::level_run {results started band clock index clocks} {
    set key [list $band $clock $index]
    if {[dict exists $results $key] || $key in $started} {return none}
    if {$index > 0} {
        set before [list $band $clock [expr {$index - 1}]]
        if {![dict exists $results $before]} {return wait}
        if {[lindex [dict get $results $before] 0] eq "null"} {return none}
    }
    set at [lsearch -exact $clocks $clock]
    if {$at < 0} {error "$clock is not one of the clocks"}
    if {$at == 0} {return full}
    set faster [lindex $clocks $at-1]
    set same [list $band $faster $index]
    if {[dict exists $results $same]} {
        return [expr {[lindex [dict get $results $same] 0] eq "null" ? "full" : "single"}]
    }
    for {set earlier 0} {$earlier < $index} {incr earlier} {
        set key [list $band $faster $earlier]
        if {[dict exists $results $key] && [lindex [dict get $results $key] 0] eq "null"} {return full}
    }
    return wait
}

# Delay of a line copy read once, at clock rise number index (counted from 0) with its strobe rise paired by
# count from the first clock rise, for a level that gave a steady delay at a faster clock. The result is
# {delay reason}, delay null where that strobe rise is missing or the delay is 1.5 periods or more.
proc blocks::line_delay_once {clock_rises strobe_rises period index} {
    if {$index < 1} {error "a line delay is read at the second clock rise or later"}
    set delays [paired_delays $clock_rises $strobe_rises $index]
    if {[llength $delays] == 0} {return [list null "no edge"]}
    set delay [lindex $delays end]
    if {$delay >= 1.5 * $period || $delay <= 0} {return [list null "beyond 1.5 periods"]}
    return [list $delay ""]
}

# Each clock's table from the runs of the line's levels at that clock, results mapping {band clock index} to
# {delay reason}: a list of {level results} from the fast end, with the {delay reason} of each band. A level
# not run for a band at a clock lies past its last level that passes there. A result at a clock or level
# that is not in the lists fails.
proc blocks::clock_points {results bands clocks levels} {
    set known [dict create]
    dict for {key result} $results {
        lassign $key band clock index
        set at [lsearch -exact -real $clocks $clock]
        if {$band ni $bands || $at < 0 || ![string is integer -strict $index] || $index < 0 || $index >= [llength $levels]} {
            error "a line result at band $band, clock $clock, level $index lies outside the table"
        }
        dict set known [list $band [lindex $clocks $at] $index] $result
    }
    set points [dict create]
    foreach clock $clocks {
        set index 0
        foreach level $levels {
            dict lappend points $clock [list $level [lmap band $bands {
                set key [list $band $clock $index]
                expr {[dict exists $known $key] ? [dict get $known $key] : [list null "past the band's last level that passes"]}
            }]]
            incr index
        }
    }
    return $points
}
