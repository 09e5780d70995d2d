# ratstrobe mismatch bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here mismatch.tcl]
source [file join $here mismatch_measure.tcl]
source [file join $here mismatch_deck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_MISMATCH_RUNS SIGNOFF_SIGMA_VT_1FIN SIGNOFF_CSCALE} {
    if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
}
set header [file normalize $env(SIGNOFF_HEADER)]
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set runs $env(SIGNOFF_MISMATCH_RUNS)
if {![string is integer -strict $runs] || $runs < 2} {error "SIGNOFF_MISMATCH_RUNS is '$runs', not a count of two or more"}

# TD at the mux inputs in the loop bench's phase-step runs (80.7, 114.3 and 58.8 ps), rounded to the time
# step so that every edge of the pattern sits at the same place on the time grid
set td_by_corner {tt 80e-12 ss 115e-12 ff 60e-12}
if {![dict exists $td_by_corner $corner]} {error "no TD for corner $corner"}
set td [dict get $td_by_corner $corner]

set blocks {bias pfd pump}
set period 500e-12
set codes {0 32 63}
set points [dict create]
foreach {point voltage} {low 0.25 middle 0.375 high 0.50} {
    dict set points $point [format %.5g [expr {$voltage * $vdd / 0.70}]]
}
# Band 0 at trim 0, the least current of the trim table at every corner (2.3 to 2.7 uA), where a fixed charge
# a cycle costs the most phase.
set band 0
set trim 0
set shunt 1e9
set capacitance [expr {5e-12 * $env(SIGNOFF_CSCALE)}]
set workers 2

# Strobe duty points as {name clock code}: the two ends of the line's delay range, the shortest delay
# (2.4 GHz, code 0) and the longest (1.6 GHz, code 63). The first point's runs are the shortest, and each
# seed's first run there tells where its first run at the other points starts.
set duty_points {{f2400_code0 2.4e9 0} {f1600_code63 1.6e9 63}}
# A seed's speed error (the delay of the line without offsets over the seed's at the same vctl, less one) at
# 1.6 GHz, code 63 ran about 1.5, 1.8 and 1.4 times the one at 2.4 GHz, code 0 at tt, ss and ff in runs of
# the bench, so a seed's first run at a later point starts where the line without offsets, sped by this times
# the seed's error at the first point, meets the delay. It only sets where the seed's servo starts.
set duty_speed_ratio 1.5
# Clock pulses in a seed's strobe run, the last of them measured. A slow duty corrector in the buffer needs
# enough pulses to settle. A run whose last two pulses differ by more than the tolerances is not settled.
# The first pulse comes out of the operating point several points short, and from the second on the duty
# creeps by under 0.1 points a pulse, so the fourth lies within 0.1 points of the sixth.
set duty_pulses 4
# A run not settled is made again with more pulses, since a pulse that dies along the line shrinks for several
# periods before the strobe stops.
set duty_pulses_long 16
# Edges read from a run at a 2.5 to 5 ps time step alternate by up to 0.45 ps from pulse to pulse on a
# settled strobe, 0.11 points at 2.4 GHz, so the duty's tolerance is 0.25 points.
set duty_tolerance 0.25
set duty_delay_tolerance 0.5e-12
# A seed's strobe counts as brought to its delay within this, the rest taken by the slope of duty on delay.
# A seed whose last two runs lie either side of its delay, neither within this, is taken on the line of duty
# through them. A seed not brought there in duty_seed_limit runs counts as unlocked, with its run nearest the
# target. The line's duty moves by 0.003 to 0.007 points a ps of delay at ss, so a 30 ps miss is worth at most
# 0.2 points before the slope takes it back, and most seeds need one or two runs.
set duty_miss_tolerance 30e-12
set duty_seed_limit 3
# Search for each point's band and vctl on the line without offsets: pulses a run, closeness and runs a point.
# The delay of the second pulse lies within 0.5 ps of the sixth's.
set search_pulses 2
set search_tolerance 3e-12
set search_limit 8
# vctl step of the second run without offsets, for the slope of duty on delay
set slope_step [format %.5g [expr {0.01 * $vdd / 0.70}]]
# Time step of the strobe runs, written and largest. A run that stops with a time step too small at the
# largest step is made again with the written step as its largest.
set duty_step 2.5e-12
set duty_largest_step 5e-12

# Cycles of the lock pattern as {sel offset}: the feedback offset from the clock edge at two points for each
# reference, the clock (sel low) and clk+TD (sel high), with one select change between them.
set cycles [list [list 0 [expr {$td / 2}]] {0 0} [list 1 [expr {$td / 2}]] [list 1 $td]]
set first_edge 150e-12
set lead 100e-12
set starts {}
for {set k 0} {$k < [llength $cycles]} {incr k} {lappend starts [expr {$first_edge + $k * $period}]}
set windows [lmap start $starts {expr {$start - $lead}}]
# A cycle's charge has settled 150 ps after its last input edge at TD; after that vctl drifts by about
# 0.02 uV in 50 ps, 0.01 ps of lock error. The run ends with the last window.
set window [expr {$lead + $td + 150e-12}]

# The comparators' sweep runs from about 0.19 to 0.56 V x vdd/0.70 in steps of about 2 mV that land on the
# three control points, equally spaced.
set sweep_step [expr {([dict get $points high] - [dict get $points low]) / 126.0}]

# netlists, with offsets and without
set handle [open $env(SIGNOFF_NETLIST)]
set netlist_text [read $handle]
close $handle
mismatch_deck::check_line_ports $netlist_text
set line_blocks [mismatch_deck::hierarchy $netlist_text {vcdl buffer}]
file mkdir $folder
set mismatch_netlist [file join $folder netlist_mismatch.spice]
set handle [open $mismatch_netlist w]
puts $handle [mismatch_deck::with_offsets $netlist_text sigma_vt_1fin [concat $blocks $line_blocks]]
close $handle
set nominal_netlist [file join $folder netlist_nominal.spice]
set handle [open $nominal_netlist w]
puts $handle [join [lmap line [split $netlist_text \n] {regsub {\s\$\s.*$} $line {}}] \n]
close $handle

set setup [dict create header $header period $period td $td vdd $vdd band $band trim $trim shunt $shunt \
    points $points cycles $cycles starts $starts stop [expr {[lindex $windows end] + $window + 5e-12}] \
    release 80e-12 reset_fall 10e-12 hold_open 20e-12 step 2.5e-12 \
    sweep_first [format %.10g [expr {[dict get $points low] - 30 * $sweep_step}]] \
    sweep_last [format %.10g [expr {[dict get $points high] + 30.1 * $sweep_step}]] sweep_step [format %.10g $sweep_step]]

# Runs, at most two at once. A run that others wait for goes to the front of the queue, and what follows it
# is queued when it ends. A run given a fallback deck runs that deck in its place where it fails.
proc queue_run {name text done {front 0} {fallback ""}} {
    set job [list $name $text $done $fallback]
    if {$front} {set ::pending [linsert $::pending 0 $job]} else {lappend ::pending $job}
}

# A deck whose operating points go to source stepping alone where Newton fails, with the deck as it stands
# as its fallback. Source stepping took a third to a half of the iterations of gmin stepping first in the
# comparators' sweeps and in the strobe runs without nodesets, but failed at a comparator's flip in 6 sweeps
# of 20 at ff.
proc queue_stepped {name text done {front 0}} {
    queue_run $name [mismatch_deck::source_stepping $text] $done $front $text
}

proc start_run {name text done fallback} {
    set run [file join $::folder $name]
    file mkdir $run
    set handle [open [file join $run deck.sp] w]
    puts $handle $text
    close $handle
    set pipe [open "|sh -c {cd '$run' && exec /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b deck.sp > run.log 2>&1}" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list run_ended $name $text $pipe $done $fallback]
    dict set ::running $name $pipe
}

proc run_ended {name text pipe done fallback} {
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set run [file join $::folder $name]
    if {[catch {close $pipe} message]} {
        if {$fallback ne ""} {
            lappend ::replaced "$name: $message; see $run/run.log"
            queue_run ${name}_gmin $fallback $done 1
        } else {
            lappend ::failures "ngspice run $name failed: $message; see $run/run.log"
        }
    } else {
        set handle [open [file join $run run.log]]
        set log [read $handle]
        close $handle
        if {[catch {mismatch_measure::check_log $log} message]} {
            # A strobe run at the longer step that stops is made again at the written step.
            set coarse "0 [format %.6g $::duty_largest_step]\n"
            if {[string match *Timestep*too*small* $message] && [string match *strobe.txt* $text] && [string first $coarse $text] >= 0} {
                incr ::duty_fine_runs
                set fine [list $coarse "0 [format %.6g $::duty_step]\n"]
                queue_run ${name}_fine [string map $fine $text] $done 1 [string map $fine $fallback]
            } elseif {$fallback ne ""} {
                lappend ::replaced "$name: $message; see $run/run.log"
                queue_run ${name}_gmin $fallback $done 1
            } else {
                lappend ::failures "run $name: $message; see $run/run.log"
            }
        } elseif {$done ne "" && [catch {{*}$done $name} message]} {
            lappend ::failures "run $name: $message"
        }
    }
    dict unset ::running $name
    lappend ::ended_runs $name
    incr ::ended
}

proc read_log {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CPU seconds of the ngspice runs, which the kernel adds to this process's children as each is reaped
proc children_cpu {} {
    if {[catch {
        set handle [open /proc/self/stat]
        set text [read $handle]
        close $handle
        lassign [lrange [split [string range $text [expr {[string last ")" $text] + 2}] end]] 13 14] user system
        set seconds [format %.0f [expr {($user + $system) / double([exec getconf CLK_TCK])}]]
    } message]} {return "not read ($message)"}
    return "$seconds s"
}

# Lock errors, up/down ratios and comparator offsets of one seed
proc seed_figures {seed} {
    global folder vdd td codes points cycles windows window shunt capacitance
    set figures [dict create]
    dict for {point voltage} $points {
        set table [mismatch_measure::read_table [file join $folder seed${seed}_$point pattern.txt]]
        set pattern [mismatch_measure::pattern_figures $table $cycles $windows $window $td [expr {$vdd / 2}] $codes $shunt $capacitance]
        dict set figures ratio $point [dict get $pattern ratio]
        dict for {code error} [dict get $pattern errors] {dict set figures error $code $point $error}
        if {$point eq "middle"} {
            set servo_offset [expr {[lindex [mismatch_measure::column $table v(xpump.dump)] 0] - [lindex [mismatch_measure::column $table v(vctl)] 0]}]
        }
    }

    set table [mismatch_measure::read_table [file join $folder [dict get $::comparator_runs $seed] comparators.txt]]
    foreach {comparator threshold edge} {above vhigh rise below vlow fall} {
        dict set figures offset $comparator [mismatch_measure::comparator_offset $table $comparator $threshold [expr {$vdd / 2}] $edge]
    }

    # Both decks must have drawn the same offsets for the bias and the pump. The servo's offset at the middle
    # point tells, since it differs by millivolts from one draw to another.
    set middle [dict get $points middle]
    set swept_offset [expr {[mismatch_measure::value_at [mismatch_measure::column $table v(vctl)] \
        [mismatch_measure::column $table v(xpump.dump)] $middle] - $middle}]
    if {abs($swept_offset - $servo_offset) > 20e-6} {
        error [format "seed %d: the servo's offset is %.4f mV in the lock pattern and %.4f mV in the comparator sweep, so the decks drew different offsets" \
            $seed [expr {$servo_offset * 1e3}] [expr {$swept_offset * 1e3}]]
    }
    return $figures
}

# The lock-pattern runs start from nodesets: the seed's own sweep at each control point for the bias and the
# pump, whose servo node converges so slowly that a guess millivolts away stops early, and the operating point
# without offsets for the PFD and the bench's inputs, which the sweep lacks. Without them, each run took as
# long in gmin stepping as in its transient.
proc points_ended {name} {
    dict for {point voltage} $::points {
        dict set ::nominal_points $point [mismatch_measure::read_operating_point \
            [file join $::folder $name operating_point_$point.txt]]
    }
    foreach seed [dict keys $::swept_points] {queue_patterns $seed}
}

proc comparators_ended {seed name} {
    dict set ::comparator_runs $seed $name
    set swept [mismatch_measure::raw_points [file join $::folder $name comparators.raw] [dict values $::points]]
    dict set ::swept_points $seed [dict create {*}[concat {*}[lmap point [dict keys $::points] voltages $swept {list $point $voltages}]]]
    if {[dict size $::nominal_points] > 0} {queue_patterns $seed}
}

proc queue_patterns {seed} {
    set seed_setup [dict replace $::setup seed $seed netlist $::mismatch_netlist]
    dict for {point voltage} $::points {
        set nodeset [mismatch_deck::nodesets [dict merge [dict get $::nominal_points $point] [dict get $::swept_points $seed $point]]]
        queue_run seed${seed}_$point [mismatch_deck::pattern [dict replace $seed_setup voltage $voltage nodeset $nodeset]] {}
    }
}

# Strobe runs, which last until the last pulse has fallen for a delay up to the target and a high time up to
# 80 % of the period.
proc strobe_run {point band vctl pulses seed netlist nodeset {largest ""}} {
    lassign [dict get $::duty_targets $point] period target
    if {$largest eq ""} {set largest $::duty_largest_step}
    set stop [expr {($pulses - 1) * $period + $target + 0.8 * $period + 30e-12}]
    return [mismatch_deck::line_run [dict create header $::header netlist $netlist seed $seed period $period \
        band $band vctl $vctl step $::duty_step largest $largest stop $stop nodeset $nodeset]]
}

# A run whose pulse has not settled is made again at the written step, since at ff the 5 ps step makes some
# runs jump by up to half a point from pulse to pulse, and then with duty_pulses_long pulses at that step.
# Returns {pulses largest} of the next run, or "" where there is none left. A run made again after a time step
# too small has been at the written step already.
proc settle_again {name pulses largest} {
    if {$largest ne $::duty_step && ![string match *_fine* $name]} {return [list $pulses $::duty_step]}
    if {$pulses < $::duty_pulses_long} {return [list $::duty_pulses_long $::duty_step]}
    return ""
}

proc strobe_table {name} {
    return [mismatch_measure::read_table [file join $::folder $name strobe.txt]]
}

proc run_nodeset {name} {
    if {$name eq ""} {return ""}
    return [mismatch_deck::nodesets [mismatch_measure::read_operating_point [file join $::folder $name operating_point.txt]]]
}

# The search for each point's band and vctl, one run at a time, each starting from the last one's operating point
proc search_next {point} {
    global search_state
    set results [dict get $search_state $point results]
    lassign [dict get $::duty_targets $point] period target
    if {[catch {mismatch_measure::search_step $results $target [dict get $::points low] [dict get $::points high] \
            $::search_tolerance $::search_limit} step]} {
        error "$point: $step (last run: [dict get $search_state $point message])"
    }
    if {[lindex $step 0] eq "run"} {
        lassign $step - band vctl
        set name duty_${point}_search[llength $results]
        set vctl [format %.6g $vctl]
        # A run in another band starts without a nodeset, since the last run's band drivers would hold the
        # wrong levels and ngspice stops at its first time point.
        set previous [dict get $search_state $point last]
        if {[llength $results] > 0 && [lindex $results end 0] != $band} {set previous ""}
        queue_stepped $name [strobe_run $point $band $vctl $::search_pulses "" $::nominal_netlist \
            [run_nodeset $previous]] [list search_ended $point $band $vctl] 1
        return
    }
    lassign $step - band vctl
    set vctl [format %.6g $vctl]
    dict set ::duty_found $point [list $band $vctl]
    set nodeset [run_nodeset [dict get $search_state $point last]]
    foreach run {nominal slope} voltage [list $vctl [format %.6g [expr {$vctl + $::slope_step}]]] {
        dict set ::duty_runs $point $run $voltage
        queue_stepped duty_${point}_$run [strobe_run $point $band $voltage $::duty_pulses "" $::nominal_netlist $nodeset] \
            [list nominal_ended $point $run $::duty_pulses ""] 1
    }
}

proc search_ended {point band vctl name} {
    global search_state
    lassign [dict get $::duty_targets $point] period target
    if {[catch {mismatch_measure::strobe_pulse [strobe_table $name] $::half $period $::search_pulses} pulse]} {
        set delay ""
        dict set search_state $point message $pulse
    } else {
        set delay [dict get $pulse delay]
        dict set search_state $point message [format "%.2f ps" [expr {$delay * 1e12}]]
    }
    dict set search_state $point results [concat [dict get $search_state $point results] [list [list $band $vctl $delay]]]
    dict set search_state $point last $name
    search_next $point
}

# The two runs without offsets give the point's duty and the slope of duty on delay, and then the seeds run
proc nominal_ended {point run pulses largest name} {
    lassign [dict get $::duty_targets $point] period target
    if {[catch {mismatch_measure::settled_pulse [strobe_table $name] $::half $period $pulses $::duty_tolerance \
            $::duty_delay_tolerance} settled]} {
        set again [settle_again $name $pulses $largest]
        if {$again eq ""} {error $settled}
        lassign $again pulses largest
        lassign [dict get $::duty_found $point] band
        incr ::duty_settle_runs
        queue_stepped duty_${point}_${run}_$pulses [strobe_run $point $band [dict get $::duty_runs $point $run] $pulses "" \
            $::nominal_netlist [run_nodeset $name] $largest] [list nominal_ended $point $run $pulses $largest] 1
        return
    }
    dict set ::duty_nominal $point $run $settled
    if {[dict size [dict get $::duty_nominal $point]] < 2} return
    dict set ::duty_slopes $point [mismatch_measure::duty_slope [dict get $::duty_nominal $point nominal] \
        [dict get $::duty_nominal $point slope]]
    set nominal [dict get $::duty_nominal $point nominal]
    set slope [dict get $::duty_nominal $point slope]
    dict set ::duty_gains $point [expr {([dict get $slope delay] - [dict get $nominal delay]) / $::slope_step}]
    dict set ::duty_ready $point 1
    foreach seed $::seeds {
        if {$point eq [lindex $::duty_points 0 0] || [dict exists $::seed_speeds $seed]} {seed_start $point $seed}
    }
}

# A seed's first run at a point: at the first point where the line without offsets meets the delay, at the
# others where that line, sped by duty_speed_ratio times the seed's speed error at the first point, meets it.
proc seed_start {point seed} {
    lassign [dict get $::duty_found $point] band vctl
    lassign [dict get $::duty_targets $point] period target
    if {$point ne [lindex $::duty_points 0 0] && [dict get $::seed_speeds $seed] ne ""} {
        set curve [lmap result [dict get $::search_state $point results] {
            lassign $result result_band result_vctl result_delay
            if {$result_band != $band} continue
            list $result_vctl $result_delay
        }]
        foreach run {nominal slope} {lappend curve [list [dict get $::duty_runs $point $run] [dict get $::duty_nominal $point $run delay]]}
        set wanted [expr {$target * (1.0 + $::duty_speed_ratio * [dict get $::seed_speeds $seed])}]
        set vctl [format %.6g [mismatch_measure::vctl_for_delay $curve $wanted [dict get $::points low] [dict get $::points high]]]
    }
    dict set ::seed_duty $point $seed [dict create runs {}]
    seed_run $point $seed $band $vctl $::duty_pulses duty_${point}_nominal
}

proc seed_run {point seed band vctl pulses previous {largest ""}} {
    set count [llength [dict get $::seed_duty $point $seed runs]]
    set name seed${seed}_duty_${point}_$count
    queue_stepped $name [strobe_run $point $band $vctl $pulses $seed $::mismatch_netlist [run_nodeset $previous] $largest] \
        [list seed_ended $point $seed $band $vctl $pulses $largest] 1
}

# Each seed's strobe is brought to the point's delay as the loop would bring it within its band: a run at the
# vctl where the line without offsets meets it, then secant steps on the seed's own delay until it lies within
# duty_miss_tolerance. The run that meets it gives the duty, moved over the rest of the miss by the slope of
# duty on delay between it and the seed's next nearest run where the two lie either side of the target, or
# else by the slope without offsets. A seed's slope can be several times the one without offsets. Where the
# last two runs lie either side of the target and neither within the tolerance, the duty is read at the target
# on the line through them instead of a further run. Two runs on one side are not extrapolated, since at ff
# the duty bends by up to a point between runs 60 ps apart. A run whose pulse has not settled is made again
# (settle_again). A seed that the band cannot bring to its delay is unlocked, and its duty is the share of time
# high in its run nearest the target.
proc seed_ended {point seed band vctl pulses largest name} {
    lassign [dict get $::duty_targets $point] period target
    set table [strobe_table $name]
    if {[catch {mismatch_measure::strobe_rise $table $::half $period $pulses $target} rise]} {
        set delay ""
    } else {
        set delay [lindex $rise 1]
    }
    if {[catch {mismatch_measure::settled_pulse $table $::half $period $pulses $::duty_tolerance $::duty_delay_tolerance $target} settled]} {
        set settled ""
    }
    set end [lindex [mismatch_measure::column $table time] end]
    set run [dict create band $band vctl $vctl delay $delay settled $settled name $name largest $largest \
        fraction [mismatch_measure::high_fraction $table $::half [expr {$end - 2 * $period}] $end]]
    dict with ::seed_duty $point $seed {lappend runs $run}
    set state [dict get $::seed_duty $point $seed]
    set runs [dict get $state runs]
    incr ::duty_run_count

    # the seed's speed error at the first point, which starts its runs at the others
    if {$point eq [lindex $::duty_points 0 0] && [llength $runs] == 1} {
        set speed ""
        if {$delay ne ""} {set speed [expr {[dict get $::duty_nominal $point nominal delay] / $delay - 1.0}]}
        dict set ::seed_speeds $seed $speed
        foreach other [lrange $::duty_points 1 end] {
            if {[dict exists $::duty_ready [lindex $other 0]]} {seed_start [lindex $other 0] $seed}
        }
    }

    # a run made again for a pulse not settled
    if {[dict exists $state final]} {
        set again [settle_again $name $pulses $largest]
        if {[dict get $run settled] eq "" && [dict get $run delay] ne "" && $again ne ""} {
            seed_again $point $seed $run $again
            return
        }
        seed_result $point $seed $run $target
        return
    }
    # The line needs the run beyond the target settled, and else the servo takes a further run.
    set in_band [lmap each $runs {list [dict get $each vctl] [dict get $each delay]}]
    set numbered [lmap each $runs {if {[dict get $each delay] eq ""} continue; set each}]
    set line [expr {[llength $numbered] < 2 || ([dict get [lindex $numbered end] settled] ne "" && [dict get [lindex $numbered end-1] settled] ne "")}]
    if {[catch {mismatch_measure::servo_step $in_band $target [dict get $::points low] [dict get $::points high] \
            [dict get $::duty_gains $point] $::duty_miss_tolerance $::duty_seed_limit $line} step]} {
        dict set ::seed_duty $point $seed unlocked $step
    } elseif {$step eq "search"} {
        dict set ::seed_duty $point $seed unlocked "the target lies beyond band $band's control range"
    }
    if {[dict exists $::seed_duty $point $seed unlocked]} {
        seed_result $point $seed $run $target
        return
    }
    if {[lindex $step 0] eq "run"} {
        seed_run $point $seed $band [format %.6g [lindex $step end]] $::duty_pulses $name
        return
    }
    if {[lindex $step 0] eq "line"} {dict set ::seed_duty $point $seed line 1}

    # the run that met the target
    set met {}
    foreach each $runs {
        if {[dict get $each delay] ne "" && ($met eq {} || abs([dict get $each delay] - $target) < abs([dict get $met delay] - $target))} {
            set met $each
        }
    }
    if {[dict get $met settled] eq "" && [dict get $met delay] ne ""} {
        dict set ::seed_duty $point $seed final 1
        seed_again $point $seed $met [settle_again [dict get $met name] $::duty_pulses [dict get $met largest]]
        return
    }
    seed_result $point $seed $met $target
}

proc seed_again {point seed run again} {
    lassign $again pulses largest
    if {$pulses == $::duty_pulses_long} {incr ::duty_long_runs} else {incr ::duty_settle_runs}
    seed_run $point $seed [dict get $run band] [dict get $run vctl] $pulses [dict get $run name] $largest
}

# A seed's duty from the run that met its target. Where no run could, it is the share of time high over the
# last two periods of its run nearest the target, 0 or 100 % for a strobe that has stopped.
proc seed_result {point seed run target} {
    if {[dict exists $::seed_duty $point $seed unlocked]} {
        foreach each [dict get $::seed_duty $point $seed runs] {
            if {[dict get $each delay] ne "" && ([dict get $run delay] eq "" \
                    || abs([dict get $each delay] - $target) < abs([dict get $run delay] - $target))} {
                set run $each
            }
        }
        dict set ::duty_results $point $seed [dict create duty [dict get $run fraction] delay "" kind unlocked \
            reason [dict get $::seed_duty $point $seed unlocked]]
    } elseif {[dict get $run settled] ne ""} {
        set settled [dict get $run settled]
        set others [lmap each [dict get $::seed_duty $point $seed runs] {
            if {[dict get $each settled] eq "" || [dict get $each name] eq [dict get $run name]} continue
            dict get $each settled
        }]
        set line [dict exists $::seed_duty $point $seed line]
        set beyond [lmap each $others {
            if {([dict get $each delay] - $target) * ([dict get $settled delay] - $target) >= 0} continue
            set each
        }]
        if {$line && [llength $beyond] == 0} {
            dict set ::seed_duty $point $seed unlocked [format "no run came within %.0f ps of the target, and the run beyond it has not settled" \
                [expr {$::duty_miss_tolerance * 1e12}]]
            seed_result $point $seed $run $target
            return
        }
        dict set ::duty_results $point $seed [dict create delay [dict get $settled delay] kind [expr {$line ? "line" : "locked"}] \
            duty [mismatch_measure::seed_duty $settled $others $target [dict get $::duty_slopes $point] $line]]
    } elseif {[dict get $run delay] eq ""} {
        dict set ::duty_results $point $seed [dict create duty [dict get $run fraction] delay "" kind lost]
    } else {
        lappend ::duty_failures "seed $seed at $point: the strobe has not settled after $::duty_pulses_long pulses; see [file join $::folder [dict get $run name]]"
    }
}

set started [clock seconds]
set seeds {}
for {set seed 1} {$seed <= $runs} {incr seed} {lappend seeds $seed}
set half [expr {$vdd / 2}]
set pending {}
set nominal_points [dict create]
set swept_points [dict create]
set search_state [dict create]
set duty_targets [dict create]
set duty_found [dict create]
set duty_nominal [dict create]
set duty_slopes [dict create]
set duty_results [dict create]
set duty_failures {}
set duty_long_runs 0
set duty_settle_runs 0
set duty_run_count 0
set duty_fine_runs 0
set replaced {}
set comparator_runs [dict create]
set duty_gains [dict create]
set duty_runs [dict create]
set duty_ready [dict create]
set seed_speeds [dict create]
set seed_duty [dict create]
foreach duty_point $duty_points {
    lassign $duty_point point clock code
    set duty_period [expr {1.0 / $clock}]
    dict set duty_targets $point [list $duty_period [expr {$duty_period + $code / 64.0 * $td}]]
    dict set search_state $point [dict create results {} last "" message "none yet"]
}
set running [dict create]
set failures {}
set ended 0
set ended_runs {}
foreach duty_point $duty_points {
    if {[catch {search_next [lindex $duty_point 0]} message]} {lappend failures $message}
}
foreach seed $seeds {
    queue_stepped seed${seed}_comparators [mismatch_deck::comparators [dict replace $setup seed $seed \
        netlist $mismatch_netlist voltage [dict get $points middle]]] [list comparators_ended $seed]
}
queue_stepped nominal_points [mismatch_deck::pattern_points [dict replace $setup netlist $nominal_netlist]] points_ended 1
while {[llength $pending] > 0 || [dict size $running] > 0} {
    while {[dict size $running] < $workers && [llength $pending] > 0 && [llength $failures] == 0} {
        set pending [lassign $pending job]
        start_run {*}$job
    }
    if {[dict size $running] == 0} break
    vwait ended
}
if {[llength $failures] > 0} {error [join $failures \n]}
foreach seed $seeds {dict set results $seed [seed_figures $seed]}
set elapsed [expr {[clock seconds] - $started}]

# statistics over the seeds
proc over_seeds {args} {
    lmap seed $::seeds {dict get $::results $seed {*}$args}
}
foreach point [dict keys $points] {
    set ratios [over_seeds ratio $point]
    if {[llength [lsort -unique -real $ratios]] < 2} {error "every seed gives the same ratio at $point: the offsets had no effect"}
}

puts "mismatch bench: PFD, pump and bias at $corner, $runs seeds of delvtrand with sigma_vt_1fin / sqrt(nfin),\
sigma_vt_1fin = [format %g [expr {$env(SIGNOFF_SIGMA_VT_1FIN) * 1e3}]] mV, TD [format %.1f [expr {$td * 1e12}]] ps,\
band $band trim $trim, [format %.0f [expr {1e-6 / $period}]] MHz"
puts [format "%-8s %-7s %8s %10s %10s %10s" code point vctl mean sigma spread]
set spreads [dict create]
foreach code $codes {
    dict for {point voltage} $points {
        set errors [over_seeds error $code $point]
        lassign [mismatch_measure::statistics $errors] mean sigma
        set spread [mismatch_measure::spread $errors]
        dict set spreads "code $code, $point" $spread
        puts [format "%-8s %-7s %8.4f %10.3f %10.3f %10.3f" $code $point $voltage \
            [expr {$mean * 1e12}] [expr {$sigma * 1e12}] [expr {$spread * 1e12}]]
    }
}
lassign [mismatch_measure::worst $spreads] worst_case worst_spread
puts "worst case: $worst_case"
puts [format "static_phase_error_ps = %.3f" [expr {$worst_spread * 1e12}]]

# up/down ratio, as 1 + epsilon
set ratio_errors [dict create]
dict for {point voltage} $points {
    set ratios [over_seeds ratio $point]
    lassign [mismatch_measure::statistics $ratios] mean sigma
    dict set ratio_errors $point [mismatch_measure::spread [lmap ratio $ratios {expr {$ratio - 1}}]]
    puts [format "vctl_${point}_v = %.4f" $voltage]
    puts [format "updown_ratio_mean_$point = %.5f" $mean]
    puts [format "updown_ratio_3sigma_$point = %.5f" [expr {3 * $sigma}]]
}
lassign [mismatch_measure::worst $ratio_errors] worst_point worst_ratio_error
puts "largest up/down error at $worst_point"
puts [format "updown_error_pct = %.3f" [expr {$worst_ratio_error * 100}]]

# comparator offsets at the tracking thresholds
foreach comparator {above below} {
    set offsets [over_seeds offset $comparator]
    lassign [mismatch_measure::statistics $offsets] mean sigma
    puts [format "${comparator}_offset_mean_mv = %.3f" [expr {$mean * 1e3}]]
    puts [format "${comparator}_offset_sigma_mv = %.3f" [expr {$sigma * 1e3}]]
    puts [format "${comparator}_offset_3sigma_mv = %.3f" [expr {[mismatch_measure::spread $offsets] * 1e3}]]
}

# strobe duty over seeds of the line and buffer
puts "strobe duty: line and buffer at $corner, $runs seeds, each brought to the point's delay in the band the\
line without offsets serves it from; locked seeds within [format %.0f [expr {$duty_miss_tolerance * 1e12}]] ps of it, the rest of the miss taken by\
the slope of duty on delay; line seeds beyond that in two runs either side of it, taken on the line through them; lost or unlocked\
seeds by their share of time high"
puts [format "%-13s %4s %6s %9s %8s %9s %6s %4s %4s %8s %8s %8s %8s" point band vctl target_ps nominal slope/ps \
    locked line lost unlocked mean sigma spread]
set duty_spreads [dict create]
foreach duty_point $duty_points {
    set point [lindex $duty_point 0]
    lassign [dict get $duty_targets $point] duty_period target
    lassign [dict get $duty_found $point] duty_band duty_vctl
    if {![dict exists $duty_results $point] || [dict size [dict get $duty_results $point]] < $runs} continue
    set duties [lmap seed $seeds {dict get $duty_results $point $seed duty}]
    set kinds [lmap seed $seeds {dict get $duty_results $point $seed kind}]
    lassign [mismatch_measure::statistics $duties] mean sigma
    if {[llength [lsort -unique -real $duties]] < 2} {error "every seed gives the same duty at $point: the offsets had no effect"}
    set spread [mismatch_measure::duty_spread $duties]
    dict set duty_spreads $point $spread
    puts [format "%-13s %4d %6.4f %9.1f %8.3f %9.4f %6d %4d %4d %8d %8.3f %8.3f %8.3f" $point $duty_band $duty_vctl \
        [expr {$target * 1e12}] [dict get $duty_nominal $point nominal duty] [expr {[dict get $duty_slopes $point] * 1e-12}] \
        [llength [lsearch -all $kinds locked]] [llength [lsearch -all $kinds line]] [llength [lsearch -all $kinds lost]] \
        [llength [lsearch -all $kinds unlocked]] \
        $mean $sigma $spread]
    puts "seed duties at $point: [join [lmap seed $seeds {format %d:%.2f%s $seed [dict get $duty_results $point $seed duty] \
        [expr {[dict get $duty_results $point $seed kind] eq "locked" ? "" : "([dict get $duty_results $point $seed kind])"}]}] { }]"
    foreach seed $seeds {
        if {[dict exists $duty_results $point $seed reason]} {puts "seed $seed at $point unlocked: [dict get $duty_results $point $seed reason]"}
    }
    puts [format "duty_vctl_v_$point = %.4f" $duty_vctl]
    puts [format "duty_mean_pct_$point = %.3f" $mean]
    puts [format "duty_sigma_pct_$point = %.3f" $sigma]
}
puts "seed strobe runs: $duty_run_count; strobe runs made again for a pulse not settled, at a largest step of\
[format %.1f [expr {$duty_step * 1e12}]] ps: $duty_settle_runs with $duty_pulses pulses and $duty_long_runs with $duty_pulses_long;\
strobe runs made again at that step after a time step too small: $duty_fine_runs"
puts "runs with source stepping alone that failed and were made again as their decks stood: [llength $replaced]"
foreach problem $replaced {puts "  [regsub -all {\s+} $problem { }]"}
if {[llength $duty_failures] > 0} {
    puts "duty not measured:\n[join $duty_failures \n]"
} else {
    lassign [mismatch_measure::worst $duty_spreads] worst_point worst_duty
    puts "worst duty at $worst_point"
    puts [format "duty_mismatch_pct = %.3f" $worst_duty]
}
puts "mismatch bench runs: $elapsed s of wall time, ngspice CPU time [children_cpu]"
# CPU seconds and Newton iterations by part and by run. A run that failed and was made again counts in its part.
set parts [dict create]
set by_run {}
foreach name $ended_runs {
    set part [mismatch_measure::run_part $name]
    set run [file join $folder $name]
    if {![dict exists $parts $part]} {dict set parts $part [dict create runs 0 seconds 0.0 iterations 0]}
    dict set parts $part runs [expr {[dict get $parts $part runs] + 1}]
    set figures {}
    foreach {key reader} {seconds {mismatch_measure::cpu_seconds [file join $run cpu.txt]} iterations {
            mismatch_measure::iterations [read_log [file join $run run.log]]}} {
        if {[catch $reader value]} {
            dict set parts $part $key "not read"
            lappend figures "$key not read"
            continue
        }
        lappend figures [if {$key eq "seconds"} {format %.2f $value} else {set value}]
        if {[dict get $parts $part $key] ne "not read"} {dict set parts $part $key [expr {[dict get $parts $part $key] + $value}]}
    }
    lappend by_run "$name [join $figures { }]"
}
puts [format "%-15s %5s %12s %12s" part runs cpu_seconds iterations]
dict for {part totals} $parts {
    set seconds [dict get $totals seconds]
    puts [format "%-15s %5d %12s %12s" $part [dict get $totals runs] \
        [expr {$seconds eq "not read" ? $seconds : [format %.1f $seconds]}] [dict get $totals iterations]]
}
puts "CPU seconds and Newton iterations by run: [join $by_run {, }]"
