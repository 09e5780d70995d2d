# Edge-timing measurements of the loop runs
namespace eval measure {}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.
proc measure::read_table {path} {
    set handle [open $path]
    set header [gets $handle]
    set names [lrange $header 1 end]
    if {[llength $names] == 0 || [lindex $header 0] ne "time"} {
        close $handle
        error "$path: no vector names in its first line"
    }
    foreach name $names {set column($name) {}}
    set time {}
    set row 0
    while {[gets $handle line] >= 0} {
        incr row
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names] + 1} {
            close $handle
            error "$path: line [expr {$row + 1}] has [llength $line] fields, not [expr {[llength $names] + 1}]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                error "$path: line [expr {$row + 1}] holds '$value', not a number"
            }
        }
        lappend time [lindex $line 0]
        foreach name $names value [lrange $line 1 end] {lappend column($name) $value}
    }
    close $handle
    if {[llength $time] < 2} {error "$path: fewer than two time points"}
    set table [dict create time $time]
    foreach name $names {dict set table $name $column($name)}
    return $table
}

# Times where a waveform crosses a level in one direction, linearly interpolated.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {error "direction must be rise or fall, not $direction"}
    if {[llength $times] != [llength $values]} {error "times and values differ in length"}
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous > $level && $value <= $level}]
        }
        if {$crossed} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc measure::mean {values} {
    if {[llength $values] == 0} {error "mean of no values"}
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::within {times from to} {
    set kept {}
    foreach time $times {
        if {$time >= $from && $time <= $to} {lappend kept $time}
    }
    return $kept
}

# Index of the edge nearest a time, in a sorted list.
proc measure::nearest {edges time} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    if {$high < 0} {error "no edges"}
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] <= $time} {set low $middle} else {set high $middle}
    }
    if {abs([lindex $edges $high] - $time) < abs([lindex $edges $low] - $time)} {return $high}
    return $low
}

# Strobe placement error of each strobe edge: the strobe should follow a clock edge by target seconds.
# Returns pairs {strobe_time error}. An edge whose error exceeds a quarter period has slipped a cycle.
proc measure::placement_errors {clock_edges strobe_edges target} {
    set errors {}
    foreach strobe $strobe_edges {
        set reference [lindex $clock_edges [nearest $clock_edges [expr {$strobe - $target}]]]
        lappend errors [list $strobe [expr {$strobe - $target - $reference}]]
    }
    return $errors
}

# Missing, extra or slipped strobe edges against the clock between two times.
proc measure::count_error {clock_edges strobe_edges target period from to} {
    set clocks [llength [within $clock_edges [expr {$from - $target}] [expr {$to - $target}]]]
    set strobes [within $strobe_edges $from $to]
    set slipped 0
    foreach pair [placement_errors $clock_edges $strobes $target] {
        if {abs([lindex $pair 1]) > $period / 4.0} {incr slipped}
    }
    return [expr {abs($clocks - [llength $strobes]) + $slipped}]
}

proc measure::errors_between {errors from to} {
    set kept {}
    foreach pair $errors {
        lassign $pair time error
        if {$time >= $from && $time <= $to} {lappend kept $error}
    }
    return $kept
}

# +1 when the mean error is smaller in the last window than in the first, -1 when larger, 0 when unchanged.
proc measure::correction_sign {errors first_window last_window} {
    set first [expr {abs([mean [errors_between $errors {*}$first_window]])}]
    set last [expr {abs([mean [errors_between $errors {*}$last_window]])}]
    if {$last < $first} {return 1}
    if {$last > $first} {return -1}
    return 0
}

# High time over period of each whole cycle between two times, as {least greatest} in percent.
proc measure::duty_range {rises falls from to} {
    set rises [within $rises $from $to]
    set duties {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall [lindex $falls [nearest $falls [expr {($rise + $next) / 2.0}]]]
        if {$fall <= $rise || $fall >= $next} {error "no fall between the rises at $rise and $next"}
        lappend duties [expr {100.0 * ($fall - $rise) / ($next - $rise)}]
    }
    if {[llength $duties] == 0} {error "no whole cycle between $from and $to"}
    return [list [tcl::mathfunc::min {*}$duties] [tcl::mathfunc::max {*}$duties]]
}

# Per-cycle decay of the error, from a straight-line fit of log|error| over the cycles given.
proc measure::decay_per_cycle {errors period} {
    set points {}
    foreach pair $errors {
        lassign $pair time error
        if {$error == 0.0} continue
        lappend points [list [expr {$time / $period}] [expr {log(abs($error))}]]
    }
    if {[llength $points] < 3} {error "too few cycles to fit a decay"}
    set count [llength $points]
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    return [expr {1.0 - exp($slope)}]
}

# Pair the edges of the late and early runs of a pair by the clock edge each strobe edge is placed against.
# Returns {time half_difference mean} for each clock edge, where time is the strobe's ideal place. The sigma-delta
# pattern is the same in both runs, so it cancels in the half-difference and stays in the mean.
proc measure::pair_errors {late early period} {
    foreach run {late early} {
        set keyed($run) {}
        foreach pair [set $run] {
            lassign $pair time error
            if {[llength $pair] != 2 || ![string is double -strict $time] || ![string is double -strict $error]} {
                error "garbled pair '$pair' in the $run run"
            }
            lappend keyed($run) [list [expr {$time - $error}] $error]
        }
        if {[llength $keyed($run)] == 0} {error "the $run run has no edges"}
    }
    set early_places [lmap pair $keyed(early) {lindex $pair 0}]
    set pairs {}
    foreach pair $keyed(late) {
        lassign $pair place late_error
        lassign [lindex $keyed(early) [nearest $early_places $place]] early_place early_error
        if {abs($early_place - $place) > $period / 4.0} continue
        lappend pairs [list $place [expr {($late_error - $early_error) / 2.0}] [expr {($late_error + $early_error) / 2.0}]]
    }
    return $pairs
}

# Decay a cycle from the half-difference of a pair, {time half_difference mean} for each paired edge.
proc measure::pair_decay {pairs period} {
    if {![string is double -strict $period] || $period <= 0} {error "the period '$period' is not a positive number"}
    if {[llength $pairs] < 8} {error "too few paired edges to fit"}
    set halves {}
    foreach pair $pairs {
        lassign $pair time half mean
        if {[llength $pair] != 3 || ![string is double -strict $time] || ![string is double -strict $half]
            || ![string is double -strict $mean]} {
            error "garbled pair '$pair'"
        }
        if {$half <= 0} {error "the late run is not behind the early run at [format %.4g $time] s"}
        lappend halves [list $time $half]
    }
    set decay [decay_per_cycle $halves $period]
    if {$decay <= 0 || $decay >= 1} {error "the half-difference does not decay ([format %.4g $decay] a cycle)"}
    return $decay
}

# Figures of a pair taken at its worse run: count errors add, the sign is the lesser, the duty spans both.
proc measure::pair_count {first second} {
    foreach count [list $first $second] {
        if {![string is integer -strict $count] || $count < 0} {error "count error '$count' is not a count"}
    }
    return [expr {$first + $second}]
}

proc measure::pair_sign {first second} {
    foreach sign [list $first $second] {
        if {$sign ni {-1 0 1}} {error "correction sign '$sign' is not -1, 0 or 1"}
    }
    return [expr {min($first, $second)}]
}

proc measure::pair_duty {first second} {
    foreach range [list $first $second] {
        if {[llength $range] != 2 || ![string is double -strict [lindex $range 0]] || ![string is double -strict [lindex $range 1]]
            || [lindex $range 0] > [lindex $range 1]} {
            error "duty range '$range' is not a least and a greatest"
        }
    }
    return [list [expr {min([lindex $first 0], [lindex $second 0])}] [expr {max([lindex $first 1], [lindex $second 1])}]]
}

# Width of the shorter pulse of each up and down pair, which in lock is the PFD's reset delay. Each up pulse
# is paired with the down pulse that rises nearest to it, within half a period.
proc measure::shorter_pulses {up_rises up_falls down_rises down_falls period} {
    set widths {}
    foreach rise $up_rises {
        set up_fall [lindex $up_falls [nearest $up_falls [expr {$rise + $period / 4.0}]]]
        if {$up_fall <= $rise} continue
        if {[llength $down_rises] == 0} break
        set down_rise [lindex $down_rises [nearest $down_rises $rise]]
        if {abs($down_rise - $rise) > $period / 2.0} continue
        set down_fall [lindex $down_falls [nearest $down_falls [expr {$down_rise + $period / 4.0}]]]
        if {$down_fall <= $down_rise} continue
        lappend widths [expr {min($up_fall - $rise, $down_fall - $down_rise)}]
    }
    if {[llength $widths] == 0} {error "no up and down pulses pair up"}
    return $widths
}

# Time from the latest edge at or before a time to that time; an error where none lies within a period before it.
proc measure::since {edges time period} {
    if {[llength $edges] == 0} {error "no edges"}
    set at [nearest $edges $time]
    if {[lindex $edges $at] > $time} {incr at -1}
    if {$at < 0} {error "no edge before [format %.4g $time] s"}
    set delay [expr {$time - [lindex $edges $at]}]
    if {$delay > $period} {error "no edge within a period before [format %.4g $time] s"}
    return $delay
}

# Delay of each target edge between two times from the latest source edge before it.
proc measure::following_delays {sources targets period from to} {
    set delays [lmap target [within $targets $from $to] {since $sources $target $period}]
    if {[llength $delays] == 0} {error "no target edges between [format %.4g $from] and [format %.4g $to] s"}
    return $delays
}

# Delay of each reference edge between two times from the clock edge it came from, less TD where it came
# through the delayed mux input. It came through the input whose latest rise is the more recent, since TD is
# longer than the mux's own delay. Returns {delay selected} for each.
proc measure::reference_delays {clock mux delayed reference td period from to} {
    if {![string is double -strict $td] || $td <= 0 || $td >= $period / 2} {error "TD '$td' is not between zero and half a period"}
    set delays {}
    foreach edge [within $reference $from $to] {
        set from_mux [since $mux $edge $period]
        set from_delayed [since $delayed $edge $period]
        set selected [expr {$from_delayed < $from_mux}]
        set input [expr {$edge - ($selected ? $from_delayed : $from_mux)}]
        set launch [expr {$input - [since $clock $input $period]}]
        lappend delays [list [expr {$edge - $launch - ($selected ? $td : 0.0)}] $selected]
    }
    if {[llength $delays] == 0} {error "no reference edges between [format %.4g $from] and [format %.4g $to] s"}
    return $delays
}

# Placement offset of the selector's paths: the mean delay from a clock edge to the reference edge it made,
# less TD where the select was high, less the mean delay from a strobe edge to its feedback edge. A strobe
# settles this much late when both reach the PFD together. Returns {offset reference feedback}.
proc measure::path_offset {clock mux delayed reference strobe feedback td period from to} {
    set reference_delay [mean [lmap pair [reference_delays $clock $mux $delayed $reference $td $period $from $to] {lindex $pair 0}]]
    set feedback_delay [mean [following_delays $strobe $feedback $period $from $to]]
    return [list [expr {$reference_delay - $feedback_delay}] $reference_delay $feedback_delay]
}

# The PFD's delay from reference to up less its delay from feedback to down, rising edges.
proc measure::pfd_skew {reference feedback up down period from to} {
    return [expr {[mean [following_delays $reference $up $period $from $to]] - [mean [following_delays $feedback $down $period $from $to]]}]
}

# Mean of each clock period less the nominal one, by the position of its first edge in groups of four (the
# divider's states), over the edges between two times. Returns the four means.
proc measure::phase_periods {edges period from to} {
    set edges [within $edges $from $to]
    if {[llength $edges] < 9} {error "fewer than two whole groups of four clock periods"}
    foreach phase {0 1 2 3} {set deviations($phase) {}}
    for {set index 0} {$index < [llength $edges] - 1} {incr index} {
        set this [lindex $edges $index]
        set next [lindex $edges $index+1]
        if {$next - $this > 1.5 * $period || $next - $this < 0.5 * $period} {
            error "the clock period at [format %.4g $this] s is [format %.4g [expr {$next - $this}]] s, not about [format %.4g $period] s"
        }
        lappend deviations([expr {$index % 4}]) [expr {$next - $this - $period}]
    }
    return [lmap phase {0 1 2 3} {mean $deviations($phase)}]
}

# Charge a cycle into a held vctl with ref and fbk on one clock, over whole cycles from half a period before
# the third clock rise. Returns {charge standing injection skew}: the net charge a cycle, the current into
# vctl at the start (the PFD held in reset), the charge less that current over a cycle, and the mean delay of
# each up rise from its clock rise less that of each down rise. Each of up and dn must pulse once a cycle.
proc measure::pump_charge {table level period cycles} {
    foreach name {time v(clk) i(vhold) v(up) v(dn)} {
        if {![dict exists $table $name]} {error "the pump's charge run has no $name"}
    }
    set time [dict get $table time]
    set rises [crossings $time [dict get $table v(clk)] $level rise]
    if {[llength $rises] < $cycles + 3} {error "the pump's charge run has [llength $rises] clock rises, not [expr {$cycles + 3}]"}
    set from [expr {[lindex $rises 2] - $period / 2.0}]
    set to [expr {$from + $cycles * $period}]
    foreach name {up dn} {
        set pulses($name) [within [crossings $time [dict get $table v($name)] $level rise] $from $to]
        if {[llength $pulses($name)] != $cycles} {error "$name pulsed [llength $pulses($name)] times in $cycles cycles"}
    }
    set charge [blocks::charge_per_cycle $time [dict get $table i(vhold)] $from $period $cycles]
    set standing [lindex [dict get $table i(vhold)] 0]
    set skew [expr {[mean [following_delays $rises $pulses(up) $period $from $to]] - [mean [following_delays $rises $pulses(dn) $period $from $to]]}]
    return [list $charge $standing [expr {$charge - $standing * $period}] $skew]
}

# Charge a cycle into a held vctl with ref moved by the select and fbk between, over one window a cycle, each
# {from select} a period long. Each window must hold one rise of ref and one of fbk, and as many windows must
# have the select low as high. Returns {low high offset}: the mean charge of the windows with the select low
# and with it high, and the mean delay of fbk after ref over all windows, which is zero where fbk lies midway.
proc measure::pattern_charge {table level period windows} {
    foreach name {time i(vhold) v(ref) v(fbk)} {
        if {![dict exists $table $name]} {error "the pump's pattern run has no $name"}
    }
    set time [dict get $table time]
    foreach name {ref fbk} {set rises($name) [crossings $time [dict get $table v($name)] $level rise]}
    set charges(0) {}
    set charges(1) {}
    set offsets {}
    foreach window $windows {
        lassign $window from select
        if {$select ni {0 1}} {error "select '$select' is not 0 or 1"}
        set to [expr {$from + $period}]
        foreach name {ref fbk} {
            set edge($name) [within $rises($name) $from $to]
            if {[llength $edge($name)] != 1} {error "$name rose [llength $edge($name)] times in the window from [format %.4g $from] s"}
        }
        lappend charges($select) [blocks::charge_per_cycle $time [dict get $table i(vhold)] $from $period 1]
        lappend offsets [expr {$edge(fbk) - $edge(ref)}]
    }
    if {[llength $charges(0)] == 0 || [llength $charges(0)] != [llength $charges(1)]} {
        error "[llength $charges(0)] windows with the select low and [llength $charges(1)] with it high"
    }
    return [list [mean $charges(0)] [mean $charges(1)] [mean $offsets]]
}

# Terms of the pump's charge in the lock pattern of code 32 from the charge a cycle with ref and fbk together and
# the pattern's figures: the charge a picosecond of offset, which is the mean of the up and down currents, the
# charge a cycle with fbk midway, and the up current less the down current, which adds its difference over
# TD/4 of each cycle to the charge with ref and fbk together. Returns {current lock_charge difference}.
proc measure::pattern_terms {together low high offset td} {
    foreach value [list $together $low $high $offset $td] {
        if {![string is double -strict $value]} {error "'$value' is not a number"}
    }
    if {$td <= 0} {error "TD [format %.4g $td] s is not positive"}
    set current [expr {($low - $high) / $td}]
    if {$current <= 0} {error "the charge with the select low is not above that with it high"}
    set lock_charge [expr {($low + $high) / 2.0 - $current * $offset}]
    return [list $current $lock_charge [expr {4.0 * ($lock_charge - $together) / $td}]]
}

# Current that a circuit draws out of a node held by a source, the mean over the last whole periods of a run,
# less what the bench's shunt of the node draws. The source's current is positive into its positive end.
proc measure::drawn_current {table name level period periods shunt} {
    if {![dict exists $table $name]} {error "the run has no $name"}
    if {$periods < 1} {error "no whole period to average"}
    set time [dict get $table time]
    set from [expr {[lindex $time end] - $periods * $period}]
    if {$from < [lindex $time 0]} {error "the run is shorter than $periods periods"}
    set into [expr {[blocks::charge_per_cycle $time [dict get $table $name] $from $period $periods] / $period}]
    return [expr {-$into - $level / $shunt}]
}

# Charge a cycle and the feedback's offset over windows of whole modulator patterns of a loop run: the charge is
# the loop capacitance times the rise of vctl from a fifth of a period before one clock edge to as much before
# the edge a window later, over the window's cycles, and the offset the mean delay of each feedback edge after
# the reference edge nearest it. Returns {time offset charge} for each window that ends before the given time.
proc measure::charge_windows {clock reference feedback times vctl capacitance period cycles from to} {
    set clock [within $clock $from $to]
    set windows {}
    for {set first 0} {$first + $cycles < [llength $clock]} {incr first $cycles} {
        set start [lindex $clock $first]
        set end [lindex $clock $first+$cycles]
        set rise [expr {[blocks::value_at $times $vctl [expr {$end - $period / 5.0}]] - [blocks::value_at $times $vctl [expr {$start - $period / 5.0}]]}]
        set offsets {}
        foreach edge [within $reference $start [expr {$end - 1e-15}]] {
            set partner [lindex $feedback [nearest $feedback $edge]]
            if {abs($partner - $edge) > $period / 2.0} {error "no feedback edge within half a period of the reference edge at [format %.4g $edge] s"}
            lappend offsets [expr {$partner - $edge}]
        }
        if {[llength $offsets] != $cycles} {error "[llength $offsets] reference edges in a window of $cycles cycles from [format %.4g $start] s"}
        lappend windows [list $start [mean $offsets] [expr {$capacitance * $rise / $cycles}]]
    }
    if {[llength $windows] == 0} {error "no whole window of $cycles cycles between [format %.4g $from] and [format %.4g $to] s"}
    return $windows
}

# The offset at which the charge a cycle is zero, from a straight line through {time offset charge} windows that
# lie on both sides of it. Returns {zero intercept slope residual}, the residual the rms charge off the line.
proc measure::zero_charge {windows} {
    if {[llength $windows] < 3} {error "fewer than three windows to fit"}
    set n 0.0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    set below 0; set above 0
    foreach window $windows {
        lassign $window - x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {error "garbled window '$window'"}
        if {$x < 0} {incr below} else {incr above}
        set n [expr {$n + 1}]; set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $y}]
    }
    if {$below == 0 || $above == 0} {error "every window lies on one side of zero offset"}
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope <= 0} {error "the charge does not rise with the feedback's offset"}
    set intercept [expr {($sy - $slope * $sx) / $n}]
    set residual 0.0
    foreach window $windows {
        lassign $window - x y
        set residual [expr {$residual + ($y - $intercept - $slope * $x) ** 2}]
    }
    return [list [expr {-$intercept / $slope}] $intercept $slope [expr {sqrt($residual / $n)}]]
}

# vctl at which a swept band's delay equals a target, between two neighbouring points that both passed the clock,
# or empty where none does. Points are {vctl delay} in rising vctl, with an empty delay where the line passed no
# clock. The line speeds up as vctl rises.
proc measure::lock_level {points target} {
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first v0 d0
        lassign $second v1 d1
        foreach value [list $v0 $v1] {if {![string is double -strict $value]} {error "garbled point '$first' or '$second'"}}
        if {$v1 <= $v0} {error "points do not rise in vctl at $v1 V"}
        if {$d0 eq "" || $d1 eq ""} continue
        foreach value [list $d0 $d1] {if {![string is double -strict $value]} {error "garbled delay '$value'"}}
        if {$d0 >= $target && $target >= $d1 && $d0 > $d1} {
            return [expr {$v0 + ($d0 - $target) * ($v1 - $v0) / ($d0 - $d1)}]
        }
    }
    return ""
}

# Whether a swept band holds codes 0 and 63 with neither comparator firing on the acceptance thresholds: code 0's
# place at or below high, and code 63's at or above low.
proc measure::band_accepted {points fast_target slow_target low high} {
    if {$fast_target >= $slow_target} {error "code 0's place is not before code 63's"}
    if {$low >= $high} {error "the lower threshold is not below the upper one"}
    set fast [lock_level $points $fast_target]
    set slow [lock_level $points $slow_target]
    if {$fast eq "" || $slow eq ""} {return 0}
    return [expr {$fast <= $high && $slow >= $low}]
}

# Windows of a run with vctl held by a source: from one clock edge to the edge a window later, over whole
# modulator patterns, the charge a cycle into the held vctl, from the simulator's own running integral of the
# source's current (positive into vctl), and the mean placement error of the strobe edges. Returns
# {start error charge} for each window that ends before to.
proc measure::held_windows {clock strobe times charge target period cycles from to} {
    set clock [within $clock $from $to]
    set errors [placement_errors $clock $strobe $target]
    set windows {}
    for {set first 0} {$first + $cycles < [llength $clock]} {incr first $cycles} {
        set start [expr {[lindex $clock $first] - $period / 5.0}]
        set end [expr {$start + $cycles * $period}]
        set window_errors [errors_between $errors [expr {$start + $target}] [expr {$end + $target - 1e-15}]]
        if {[llength $window_errors] != $cycles} {error "[llength $window_errors] strobe edges in a window of $cycles cycles from [format %.4g $start] s"}
        set moved [expr {[blocks::value_at $times $charge $end] - [blocks::value_at $times $charge $start]}]
        lappend windows [list $start [mean $window_errors] [expr {$moved / $cycles}]]
    }
    if {[llength $windows] < 2} {error "fewer than two whole windows of $cycles cycles between [format %.4g $from] and [format %.4g $to] s"}
    return $windows
}

# The settled point from held windows and the pump's current: each window's error less its charge over the
# current, where the charge would be zero. Returns {settled drift}, the mean over the later half of the windows
# and that less the mean over the earlier half.
proc measure::held_settled {windows current} {
    if {![string is double -strict $current] || $current <= 0} {error "the pump's current '$current' is not positive"}
    if {[llength $windows] < 2} {error "fewer than two windows"}
    set zeros {}
    foreach window $windows {
        lassign $window - error charge
        if {![string is double -strict $error] || ![string is double -strict $charge]} {error "garbled window '$window'"}
        lappend zeros [expr {$error - $charge / $current}]
    }
    set half [expr {[llength $zeros] / 2}]
    set later [mean [lrange $zeros end-[expr {$half - 1}] end]]
    return [list $later [expr {$later - [mean [lrange $zeros 0 $half-1]]}]]
}

# The settled point of the larger magnitude among its readings, signed. Returns {value index}.
proc measure::worse_reading {readings} {
    if {[llength $readings] == 0} {error "no reading of the settled point"}
    set worst ""
    set index -1
    foreach reading $readings position [lsearch -all $readings *] {
        if {![string is double -strict $reading]} {error "garbled reading '$reading'"}
        if {$worst eq "" || abs($reading) > abs($worst)} {
            set worst $reading
            set index $position
        }
    }
    return [list $worst $index]
}
