# Measurements of the blocks bench
namespace eval blocks {}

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

# Delay of a line run from its operating point: strobe rises paired with clock rises by count from the
# first clock rise on, read at clock rise number last (counted from 0), after the line has left its DC
# state. The rise before it must give the same delay within tolerance. The result is {delay reason}, delay
# null where that strobe rise is missing, where either delay is 1.5 periods or more, or where they differ.
proc blocks::line_delay {clock_rises strobe_rises period tolerance {last 2}} {
    if {[llength $clock_rises] < $last + 1} {error "the clock rises [llength $clock_rises] times, not [expr {$last + 1}]"}
    set first [lindex $clock_rises 0]
    set strobes [lmap rise $strobe_rises {expr {$rise > $first ? $rise : [continue]}}]
    if {[llength $strobes] < $last + 1} {return [list null "no edge"]}
    set early [expr {[lindex $strobes $last-1] - [lindex $clock_rises $last-1]}]
    set late [expr {[lindex $strobes $last] - [lindex $clock_rises $last]}]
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
# end of the slower one, with vctl at the acceptance thresholds moved inward by the comparators' offsets,
# at each clock where both bands reach those points. offsets holds above and below, both inward and
# positive. A figure that cannot be made is empty, with the reason under problems.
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
                lappend shortest [list [lindex $valid 0] $band $clock]
                lappend longest [list [lindex $valid end] $band $clock]
            }
        }
        foreach faster [lrange $bands_sorted 0 end-1] slower [lrange $bands_sorted 1 end] {
            set slow_end [table_at {*}[from_fast_end [dict get $bands $faster]] $inner_low]
            set fast_end [table_at {*}[from_fast_end [dict get $bands $slower]] $inner_high]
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
            lappend problems "band overlap: bands $faster and $slower reach the acceptance thresholds together at no clock"
            set overlap ""
        }
    }
    return [dict create served $served gains $gains problems $problems \
        span_min [lindex [lsort -real -index 0 $shortest] 0] \
        span_max [lindex [lsort -real -index 0 -decreasing $longest] 0] \
        overlap $overlap inner_high $inner_high inner_low $inner_low]
}

# A decimal number, which nan and inf are not
proc blocks::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Lines of the standby deck: "bias NAME VALUE", "standby VCTL CURRENT" at every control point and
# "preset VCTL CURRENT" on either side of vfast.
proc blocks::standby_results {log voltages} {
    set results [dict create bias {} standby {} preset {}]
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        set tag [lindex $words 0]
        if {$tag ni {bias standby preset}} continue
        if {[llength $words] != 3 || ![number [lindex $words 2]] || ($tag ne "bias" && ![number [lindex $words 1]])} {
            error "unparsed line '$line'"
        }
        lassign $words - key value
        if {[dict exists $results $tag $key]} {error "$tag $key given twice"}
        dict set results $tag $key $value
    }
    foreach name {vhigh vhigh_in vlow_in vlow vfast nbias} {
        if {![dict exists $results bias $name]} {error "no bias $name"}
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

# Widths of the pulses of a waveform that rise after a time, as {rise width}
proc blocks::pulses {times values level from} {
    set rises [measure::crossings $times $values $level rise]
    set falls [measure::crossings $times $values $level fall]
    set found {}
    foreach rise $rises {
        if {$rise < $from} continue
        foreach fall $falls {
            if {$fall > $rise} {
                lappend found [list $rise [expr {$fall - $rise}]]
                break
            }
        }
    }
    return $found
}

# Reset delay: in each cycle the pulse of the later input lasts as long as the reset path, so it is the
# shorter of each pair of overlapping up and dn pulses, averaged.
proc blocks::reset_delay {up_pulses dn_pulses} {
    set widths {}
    foreach up $up_pulses {
        lassign $up up_rise up_width
        foreach dn $dn_pulses {
            lassign $dn dn_rise dn_width
            if {$dn_rise < $up_rise + $up_width && $up_rise < $dn_rise + $dn_width} {
                lappend widths [expr {min($up_width, $dn_width)}]
            }
        }
    }
    if {[llength $widths] < 2} {error "fewer than two overlapping up and dn pulses"}
    return [measure::mean $widths]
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

# Duty of the strobe over one period, from strobe rise number from (counted from 0) after the first clock
# rise to the next,
# and the mean of the strobe less the mean of its complement over the same period. The buffer's corrector
# settles where the two means are equal.
proc blocks::duty_point {times clock strobe complement level {from 1}} {
    set first [lindex [measure::crossings $times $clock $level rise] 0]
    if {$first eq ""} {error "the clock never rises"}
    set rises [lmap rise [measure::crossings $times $strobe $level rise] {expr {$rise > $first ? $rise : [continue]}}]
    if {[llength $rises] < $from + 2} {error "the strobe rises [llength $rises] times, not [expr {$from + 2}]"}
    set start [lindex $rises $from]
    set stop [lindex $rises $from+1]
    set fall [first_after $times $strobe $level fall $start]
    if {$fall >= $stop} {error "the strobe does not fall between two rises"}
    set period [expr {$stop - $start}]
    set balance [expr {[charge_per_cycle $times $strobe $start $period 1] - [charge_per_cycle $times $complement $start $period 1]}]
    return [list [expr {($fall - $start) / $period}] [expr {$balance / $period}]]
}

# Duty where the strobe and its complement have equal means, between two runs whose differences of means
# have opposite signs.
proc blocks::balanced_duty {first second} {
    lassign $first duty0 balance0
    lassign $second duty1 balance1
    if {$balance0 * $balance1 > 0} {error "the two corrector levels do not bracket the balance of the strobe's means"}
    if {$balance0 == $balance1} {return $duty0}
    return [expr {$duty0 + (0 - $balance0) * ($duty1 - $duty0) / ($balance1 - $balance0)}]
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
    return $table
}

# Whether a subcircuit of the netlist has all the given nets
proc blocks::has_nets {netlist subckt nets} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -- "\\.subckt\\s+$subckt\\s.*?\\n\\.ends" $text body]} {error "$netlist has no subcircuit $subckt"}
    foreach net $nets {
        if {![regexp -- "\\s${net}(\\s|\$)" $body]} {return 0}
    }
    return 1
}
