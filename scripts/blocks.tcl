# ratstrobe blocks bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here ngspice.tcl]
source [file join $here blocks_deck.tcl]
source [file join $here blocks_measure.tcl]
source [file join $here mismatch.tcl]
package require json::write

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_CSCALE SIGNOFF_MISMATCH_RUNS} {
    if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
file mkdir $folder
set started [clock seconds]

set step 2.5e-12
set settle 1e-9
set fast_period 416.667e-12
set voltages [lmap voltage {0.25 0.30 0.35 0.40 0.45 0.50} {format %.6g [expr {$voltage * $vdd / 0.70}]}]

# The buffer's corrector starts 0.3 V below the supply. In a 20 ns run at ss and 1.6 GHz the strobe's rising
# edge stayed within 0.25 ps while the corrector rang between 0.31 and 0.22 V below the supply.
set corrector_drop 0.3

# The selector runs at 2.4 GHz with the clock high 8 ps longer than half a period, the input duty error that
# the timing budget allows, and at 2 GHz for TD. sel follows each clk4 rise by about 200 ps.
set timing [dict create step $step release 1e-9 band 0 vctl [format %.6g [expr {0.40 * $vdd / 0.70}]] vcorrect [expr {$vdd - $corrector_drop}] \
    select_delay 171.37p runs [list [list window $fast_period 8e-12 5e-9] [list td 500e-12 0 3e-9]]]
set divider [dict create step $step runs [list [list fast $fast_period 5e-9] [list slow 625e-12 7e-9]]]

set cscale $env(SIGNOFF_CSCALE)
set seeds $env(SIGNOFF_MISMATCH_RUNS)
if {![string is integer -strict $seeds] || $seeds < 2} {error "SIGNOFF_MISMATCH_RUNS is '$seeds', not a count of two or more"}
set half [expr {$vdd / 2}]
set clocks {1.6e9 2.0e9 2.4e9}
set bands {0 1 2 3}
set shunt 1e9
set line_tolerance 5e-12

# runs, at most two at once
set workers 2
set queue {}
set running [dict create]
set logs [dict create]
set failures {}
set ended 0
# runs whose failure leaves only their own figures unmade
set tolerant {}
set unmade {}

proc submit {name text} {
    lappend ::queue $name $text
    start_runs
}

# ngspice's output goes to its logs, so the pipe ends as soon as it starts. A run has ended when its
# process is gone or a zombie, which is polled.
proc start_runs {} {
    while {[dict size $::running] < $::workers && [llength $::queue] > 0 && [llength $::failures] == 0} {
        set ::queue [lassign $::queue name text]
        set pipe [ngspice::run $::folder $name $text]
        dict set ::running $name [list $pipe [lindex [pid $pipe] end]]
    }
}

proc process_ended {process} {
    if {[catch {open /proc/$process/stat} handle]} {return 1}
    set text [read $handle]
    close $handle
    return [expr {[lindex [string range $text [expr {[string last ")" $text] + 2}] end] 0] eq "Z"}]
}

proc poll_runs {} {
    set done {}
    dict for {name run} $::running {
        if {[process_ended [lindex $run 1]]} {lappend done $name}
    }
    foreach name $done {
        set pipe [lindex [dict get $::running $name] 0]
        dict unset ::running $name
        if {[catch {ngspice::finish $::folder $name $pipe} log]} {
            if {$name in $::tolerant} {
                lappend ::unmade $log
                dict set ::logs $name ""
            } else {
                lappend ::failures $log
            }
        } else {
            dict set ::logs $name $log
        }
    }
    start_runs
    if {[llength $done] > 0} {incr ::ended}
    after 200 poll_runs
}
after 200 poll_runs

# Wait for some runs. A failed run stops the bench once the runs in flight have ended.
proc await {names} {
    start_runs
    while 1 {
        if {[llength $::failures] > 0 && [dict size $::running] == 0} {error [join $::failures \n]}
        set missing [lmap name $names {expr {[dict exists $::logs $name] ? [continue] : $name}}]
        if {[llength $missing] == 0} return
        if {[dict size $::running] == 0 && [llength $::queue] == 0} {error "runs [join $missing {, }] were never started"}
        vwait ::ended
    }
}

submit standby [blocks::standby_deck $header $netlist [dict create vdd $vdd voltages $voltages shunt $shunt]]
submit timing [blocks::timing_deck $header $netlist $timing]
await standby
set standby [blocks::standby_results [dict get $logs standby] $voltages]
set bias [dict get $standby bias]

# Line sweeps, from the fast end of the tracking range to the slow end. At 2.4 GHz the slowest band passes
# only near vhigh, so that sweep has one more level there, and the model gets two points of every band.
proc line_levels {clock} {
    set fractions [expr {$clock > 2.2e9 ? {0 0.166667 0.333333 0.666667 1} : {0 0.333333 0.666667 1}}]
    return [lmap fraction $fractions {
        format %.6g [expr {[dict get $::bias vhigh] - $fraction * ([dict get $::bias vhigh] - [dict get $::bias vlow])}]
    }]
}
foreach clock $clocks {
    set levels [line_levels $clock]
    set period [expr {1.0 / $clock}]
    set points {}
    foreach band $bands {
        set index 0
        foreach level $levels {
            lappend points [list band${band}_$index $level $band $vdd]
            incr index
        }
    }
    submit line[format %.0f [expr {$clock / 1e8}]] [blocks::line_deck $header $netlist [dict create period $period \
        vdd $vdd step $step stop [expr {3.5 * $period + 60e-12}] vcorrect [expr {$vdd - $corrector_drop}] points $points]]
}
submit pump [blocks::pump_deck $header $netlist [dict create vdd $vdd voltages $voltages]]
submit divider [blocks::divider_deck $header $netlist $divider]

# comparators over seeds, with an offset on every transistor of the bias and pump
set handle [open $netlist]
set mismatch_text [mismatch::offsets [read $handle] sigma_vt_1fin {bias pump}]
close $handle
set mismatch_netlist [file join $folder netlist_mismatch.spice]
set handle [open $mismatch_netlist w]
puts $handle $mismatch_text
close $handle
# Each sweep spans 40 mV either side of the threshold in 2 mV steps, against a 3-sigma offset near 18 mV.
set window 0.04
for {set seed 1} {$seed <= $seeds} {incr seed} {
    set sweeps {}
    foreach name {high low} threshold [list [dict get $bias vhigh] [dict get $bias vlow]] {
        lappend sweeps $name [list [format %.6g [expr {$threshold - $window}]] [format %.6g [expr {$threshold + $window}]] 0.002]
    }
    submit seed$seed [blocks::comparator_deck $header $mismatch_netlist [dict merge [dict create seed $seed] $sweeps]]
}
submit startup [blocks::startup_deck $header $netlist [dict create enable 1e-9 vctl [lindex $voltages 2] \
    step 10e-12 largest 100e-12 stop 600e-9]]
await pump
set pump_log [dict get $logs pump]

# pump and bias at DC
set results [blocks::dc_results $pump_log $voltages]
set currents [blocks::pump_currents $results]
lassign [blocks::field_range $currents ratio] ratio_min ratio_max
lassign [blocks::field_range $currents up] up_min up_max
lassign [blocks::field_range $currents down] down_min down_max
lassign [blocks::field_range $currents offset] offset_min offset_max

# Charge a cycle where the pump's current is least, since a charge that does not scale with the current
# weighs most there. The injection run's step is 1 ps: at 2.5 ps its charge came out about 12 % larger.
set least ""
dict for {key value} $currents {
    set current [expr {([dict get $value up] + [dict get $value down]) / 2}]
    if {$least eq "" || $current < $least} {
        set least $current
        set injection_point $key
    }
}
lassign $injection_point injection_band injection_trim injection_index
set injection_period 500e-12
set injection [dict create period $injection_period release 0.3e-9 band $injection_band trim $injection_trim \
    vctl [lindex $voltages $injection_index] step 1e-12 stop 3.5e-9]
submit injection [blocks::injection_deck $header $netlist $injection]
await injection
set table [measure::read_table [file join $folder injection injection.txt]]
set time [dict get $table time]
set cycles 4
set clock_rises [measure::crossings $time [dict get $table v(clk)] $half rise]
if {[llength $clock_rises] < 7} {error "the injection run has [llength $clock_rises] clock rises, not 7"}
set window_start [expr {[lindex $clock_rises 2] - $injection_period / 2}]
set window_end [expr {$window_start + $cycles * $injection_period}]
foreach name {up dn} {
    set pulses [measure::within [measure::crossings $time [dict get $table v($name)] $half rise] $window_start $window_end]
    if {[llength $pulses] != $cycles} {error "$name pulsed [llength $pulses] times in $cycles cycles of the injection run"}
}
set charge [blocks::charge_per_cycle $time [dict get $table i(vhold)] $window_start $injection_period $cycles]
set standing [lindex [dict get $table i(vhold)] 0]
set injection_ps [expr {$charge / $least * 1e12}]
await {timing divider}

# TD at 2 GHz
set table [measure::read_table [file join $folder timing td.txt]]
set time [dict get $table time]
set td [blocks::mean_delay [measure::crossings $time [dict get $table v(xselector.clk_mux)] $half rise] \
    [measure::crossings $time [dict get $table v(xselector.clkd_mux)] $half rise] $settle 500e-12]

# select window at 2.4 GHz
set table [measure::read_table [file join $folder timing window.txt]]
set time [dict get $table time]
set waves [dict create time $time]
foreach {name vector} {clock4 v(clk4) sel v(sel) clkd v(clkd) clk_mux v(xselector.clk_mux) clkd_mux v(xselector.clkd_mux)
    select v(xselector.select) select_bar v(xselector.select_bar) clk_stack v(xselector.mux_clk_stack)
    clkd_stack v(xselector.mux_clkd_stack)} {
    dict set waves $name [dict get $table $vector]
}
set changes [blocks::select_window $waves $vdd $settle [expr {[lindex [dict get $timing runs] 0 3] - 2 * $fast_period}]]
set clock_high [blocks::mean_delay [measure::crossings $time [dict get $table v(clk)] $half rise] \
    [measure::crossings $time [dict get $table v(clk)] $half fall] $settle $fast_period]

# first reference edge after a select change, at 2.4 GHz
set select_changes {}
foreach direction {rise fall} {
    foreach crossing [measure::crossings $time [dict get $table v(xselector.select)] $half $direction] {
        lappend select_changes [list $crossing $direction]
    }
}
set shifts [blocks::first_edge_shifts [measure::crossings $time [dict get $table v(clk)] $half rise] \
    [measure::crossings $time [dict get $table v(ref)] $half rise] $select_changes $settle]

# PFD reset and release at 2 GHz
set table [measure::read_table [file join $folder timing td.txt]]
set time [dict get $table time]
set reset_delay [blocks::reset_delay [blocks::pulses $time [dict get $table v(up)] $half $settle] \
    [blocks::pulses $time [dict get $table v(dn)] $half $settle]]
set reset_fall [lindex [measure::crossings $time [dict get $table v(reset)] $half fall] 0]
if {$reset_fall eq ""} {error "the PFD's reset never falls in the 2 GHz run"}
set release_clock [blocks::first_after $time [dict get $table v(xselector.clkd_mux)] $half rise $reset_fall]
set released [lsort -real [concat [measure::crossings $time [dict get $table v(xpfd.released)] $half rise] \
    [measure::crossings $time [dict get $table v(xpfd.released)] $half fall]]]
set release_delay ""
foreach crossing $released {
    if {$crossing > $release_clock} {set release_delay [expr {$crossing - $release_clock}]; break}
}
if {$release_delay eq ""} {error "the PFD's release node does not move after the first rise of clkd"}

# divider
set ratios {}
foreach name {slow fast} {
    set table [measure::read_table [file join $folder divider $name.txt]]
    set time [dict get $table time]
    set ratio($name) [blocks::farthest [blocks::divider_ratios [measure::crossings $time [dict get $table v(clk)] $half rise] \
        [measure::crossings $time [dict get $table v(clk4)] $half rise] $settle] 4.0]
}

# Parts that cannot give their figures are listed at the end, after every figure that could be made.
proc attempt {what script} {
    if {[catch {uplevel 1 $script} message]} {
        lappend ::unmade "$what: $message"
        return 0
    }
    return 1
}

# line sweeps
proc line_point {folder run name period last} {
    set table [measure::read_table [file join $folder $run $name.txt]]
    set time [dict get $table time]
    return [blocks::line_delay [measure::crossings $time [dict get $table v(clk)] $::half rise] \
        [measure::crossings $time [dict get $table v(strobe)] $::half rise] $period $::line_tolerance $last]
}

# A point still drifting by its third clock rise runs again for 7.5 periods and is read at the seventh.
await [lmap clock $clocks {string cat line [format %.0f [expr {$clock / 1e8}]]}]
set long_runs {}
foreach clock $clocks {
    set levels [line_levels $clock]
    set period [expr {1.0 / $clock}]
    set run line[format %.0f [expr {$clock / 1e8}]]
    set points {}
    foreach band $bands {
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lassign [line_point $folder $run band${band}_$index $period 2] delay reason
            set line_result($clock,$band,$index) [list $delay $reason]
            if {$reason eq "unsteady"} {lappend points [list band${band}_$index [lindex $levels $index] $band $vdd]}
        }
    }
    if {[llength $points] > 0} {
        submit ${run}_long [blocks::line_deck $header $netlist [dict create period $period vdd $vdd step $step \
            stop [expr {7.5 * $period + 60e-12}] vcorrect [expr {$vdd - $corrector_drop}] points $points]]
        lappend long_runs ${run}_long $clock $points
    }
}
await [lmap {name clock points} $long_runs {set name}]
foreach {name clock points} $long_runs {
    set levels [line_levels $clock]
    foreach item $points {
        lassign $item point_name level band
        set index [lsearch -exact $levels $level]
        set line_result($clock,$band,$index) [line_point $folder $name $point_name [expr {1.0 / $clock}] 6]
    }
}
set sweeps [dict create]
set line_notes {}
foreach clock $clocks {
    set levels [line_levels $clock]
    foreach band $bands {
        set delays {}
        set notes {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lassign $line_result($clock,$band,$index) delay reason
            lappend delays $delay
            lappend notes [expr {$delay eq "null" ? "[lindex $levels $index] V $reason" : [format "%s V %.1f ps" [lindex $levels $index] [expr {$delay * 1e12}]]}]
        }
        dict set sweeps $clock $band [list [lreverse $levels] [lreverse $delays]]
        lappend line_notes "line band $band at [format %.1f [expr {$clock / 1e9}]] GHz: [join $notes {, }]"
    }
}

# comparators over the seeds
set seed_offsets {above {} below {}}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    await seed$seed
    foreach {comparator threshold direction} {above vhigh rise below vlow fall} {
        set table [blocks::read_sweep [file join $folder seed$seed $comparator.txt]]
        dict lappend seed_offsets $comparator [blocks::comparator_offset $table v($comparator) v($threshold) $half $direction]
    }
}
foreach comparator {above below} {
    if {[llength [lsort -unique -real [dict get $seed_offsets $comparator]]] < 2} {
        error "every seed gives the $comparator comparator the same offset, so the offsets had no effect"
    }
    set offset_spread($comparator) [blocks::spread [dict get $seed_offsets $comparator]]
}
set figures [blocks::line_figures $sweeps $td $bias [dict create above $offset_spread(above) below $offset_spread(below)]]
foreach problem [dict get $figures problems] {lappend unmade $problem}

# Lock point of a code at a clock, in the fastest band that serves it
proc lock_point {clock code} {
    set bands_served [lsort -integer [lmap pair [dict get $::figures served] {expr {[lindex $pair 1] == $clock ? [lindex $pair 0] : [continue]}}]]
    if {[llength $bands_served] == 0} {error "no band serves [format %.1f [expr {$clock / 1e9}]] GHz"}
    set band [lindex $bands_served 0]
    set vctl [blocks::holds [dict get $::sweeps $clock $band] [expr {1.0 / $clock + $code / 64.0 * $::td}]]
    return [list $band $vctl]
}

# supply: line and buffer moved by 10 mV either way, vctl and nbias held, at code 32, the rise read at the
# seventh clock rise as in the long line runs and the fall at the sixth clock fall, the last whose strobe
# edge the run holds
set supply_runs {}
foreach clock {1.6e9 2.4e9} {
    set period [expr {1.0 / $clock}]
    if {![attempt "supply at [format %.1f [expr {$clock / 1e9}]] GHz" {lassign [lock_point $clock 32] band vctl}]} continue
    foreach side {1 -1} {
        set supply [format %.6g [expr {$vdd + $side * 0.01}]]
        set name supply[format %.0f [expr {$clock / 1e8}]]_[expr {$side > 0 ? "high" : "low"}]
        submit $name [blocks::line_deck $header $netlist [dict create period $period vdd $vdd step $step \
            stop [expr {7.5 * $period + 60e-12}] vcorrect [expr {$supply - $corrector_drop}] \
            points [list [list supply $vctl $band $supply]]]]
        lappend supply_runs $name $clock $side
        lappend tolerant $name
    }
}

# Strobe duty at codes 0 and 63. With a corrector in the buffer each point runs with the corrector started at
# two levels and the duty is taken where the strobe's and its complement's means would be equal, as the
# corrector settles them. A plain buffer settles with the line, and one run of 7.5 periods is read at the
# seventh strobe rise.
set corrector [blocks::has_nets $netlist buffer {vcorrect complement high low}]
set duty_drops [expr {$corrector ? {0.2 0.45} : [list $corrector_drop]}]
set duty_runs {}
foreach clock {1.6e9 2.4e9} {
    set period [expr {1.0 / $clock}]
    if {![attempt "duty at [format %.1f [expr {$clock / 1e9}]] GHz" {
        set points [lmap code {0 63} {
            lassign [lock_point $clock $code] band vctl
            list code$code $vctl $band $vdd
        }]
    }]} continue
    foreach drop $duty_drops {
        set name duty[format %.0f [expr {$clock / 1e8}]]_[format %.0f [expr {$drop * 100}]]
        submit $name [blocks::line_deck $header $netlist [dict create period $period vdd $vdd step $step \
            stop [expr {($corrector ? 3.5 : 7.5) * $period + 60e-12}] vcorrect [expr {$vdd - $drop}] \
            filters $corrector points $points]]
        lappend duty_runs $name $clock
        lappend tolerant $name
    }
}
await [lmap {name clock side} $supply_runs {set name}]
set supply_edges {}
foreach {name clock side} $supply_runs {
    if {[dict get $logs $name] eq ""} continue
    set period [expr {1.0 / $clock}]
    set table [measure::read_table [file join $folder $name supply.txt]]
    set time [dict get $table time]
    foreach edge {rise fall} last {6 5} {
        lassign [blocks::line_delay [measure::crossings $time [dict get $table v(clk)] $half $edge] \
            [measure::crossings $time [dict get $table v(strobe)] $half $edge] $period $line_tolerance $last] delay reason
        if {$delay eq "null"} {
            lappend unmade "supply run $name: no steady strobe $edge ($reason)"
        } else {
            dict set supply_edges $clock $edge $side $delay
        }
    }
}

await [dict keys $duty_runs]
set duties {}
foreach clock [lsort -unique -real [dict values $duty_runs]] {
    foreach code {0 63} {
        attempt "duty at [format %.1f [expr {$clock / 1e9}]] GHz, code $code" {
            set pairs {}
            foreach drop $duty_drops {
                set table [measure::read_table [file join $folder duty[format %.0f [expr {$clock / 1e8}]]_[format %.0f [expr {$drop * 100}]] code$code.txt]]
                if {$corrector} {
                    lappend pairs [blocks::duty_point [dict get $table time] [dict get $table v(clk)] [dict get $table v(strobe)] \
                        [dict get $table v(xbuffer.complement)] $half]
                } else {
                    lappend pairs [blocks::duty_point [dict get $table time] [dict get $table v(clk)] [dict get $table v(strobe)] \
                        [dict get $table v(strobe)] $half 5]
                }
            }
            dict set duties "$clock $code" [expr {$corrector ? [blocks::balanced_duty {*}$pairs] : [lindex $pairs 0 0]}]
        }
    }
}

# bias start-up
await startup
set table [measure::read_table [file join $folder startup startup.txt]]
set startup [blocks::startup_time [dict get $table time] [dict get $table v(bias_enable)] \
    [lmap current [dict get $table i(vprobe)] {expr {-$current}}] $half]

# pump in standby and the preset
set capacitance [blocks::loop_capacitance $netlist $cscale]
set leakage [blocks::standby_leakage [dict get $standby standby] $shunt]
set preset_tau [blocks::preset_time_constant [dict get $standby preset] $capacitance]

# The loop's decay a cycle at a lock point, Icp K / C with the line's gain between the table points around
# it and the mean of the up and down currents at trim 1.
proc decay_at {clock band vctl} {
    lassign [dict get $::sweeps $clock $band] vctls delays
    set gain ""
    foreach v0 [lrange $vctls 0 end-1] v1 [lrange $vctls 1 end] d0 [lrange $delays 0 end-1] d1 [lrange $delays 1 end] {
        if {$d0 ne "null" && $d1 ne "null" && ($vctl - $v0) * ($vctl - $v1) <= 0} {set gain [expr {($d0 - $d1) / ($v1 - $v0)}]}
    }
    if {$gain eq ""} {error "no line gain at $vctl V in band $band"}
    set rows {}
    foreach name {up down} {
        lappend rows [blocks::table_at $::voltages [lmap index [lsearch -all $::voltages *] {dict get $::currents [list $band 1 $index] $name}] $vctl]
    }
    if {"null" in $rows} {error "no pump current at $vctl V"}
    return [expr {[measure::mean $rows] * $gain / $::capacitance}]
}

# Noise at ss only, where the jitter rows are, with the kick run. The corrector starts as in the line runs.
set noise_parameters {line_white 0 line_flicker 0 pump_current 0 reference 0}
set noise_made 0
set noise_lines {}
set noise_source "The noise parameters are zero: the random-jitter estimate runs at ss only, so no random_jitter_ps is given at $corner."
if {$corner eq "ss"} {
    set noise_source "The noise parameters are zero: the random-jitter estimate did not run, so no random_jitter_ps is given."
    set noise_made [attempt "noise estimate" {
        source [file join $here noise.tcl]
        lassign [lock_point 1.6e9 32] noise_band noise_vctl
        set estimate [noise::estimate [dict create header $header netlist $netlist folder [file join $folder noise] vdd $vdd \
            vctl $noise_vctl band $noise_band decay [decay_at 1.6e9 $noise_band $noise_vctl] td $td reset_delay $reset_delay \
            kick 1 initial [list xbuffer.vcorrect [expr {$vdd - $corrector_drop}]]]]
        set noise_parameters [dict get $estimate parameters]
        set noise_lines [split [noise::report $estimate] \n]
        set noise_source [format "The noise parameters come from the estimate of scripts/noise.tcl at 1.6 GHz, code 32, band %d, vctl %.4f V, from charge-kick sensitivities and .noise device sources, an estimate and not a noise simulation." $noise_band $noise_vctl]
    }]
}

# parameter table for the phase-domain model
set bias [dict get $results bias]
proc numbers {values} {return [json::write array {*}[lmap value $values {expr {$value eq "null" ? "null" : [format %.6g $value]}}]]}
foreach name {up down} {
    set pairs {}
    foreach band {0 1 2 3} {
        foreach trim {0 1 2 3} {
            set row {}
            for {set index 0} {$index < [llength $voltages]} {incr index} {
                lappend row [dict get $currents [list $band $trim $index] $name]
            }
            lappend pairs "$band,$trim" [numbers $row]
        }
    }
    set pump($name) [json::write object {*}$pairs]
}
set line_sweeps {}
foreach clock $clocks {
    set delays [lmap band $bands {numbers [lindex [dict get $sweeps $clock $band] 1]}]
    lappend line_sweeps [json::write object clock_hz $clock vctl [numbers [lindex [dict get $sweeps $clock 0] 0]] \
        delay [json::write array {*}$delays]]
}
set parameters [json::write object \
    corner [json::write string $corner] \
    source [json::write string "blocks bench at $corner, schematic with estimated wire loads. TD, the PFD's reset and release delays and the selector's shifts come from the runs of the analog top, the thresholds, vfast, the standby leakage and the preset from operating points of the bias and pump, the pump currents from DC sweeps with pgate held at its settled value, the injection from the run with ref and fbk on one clock, and the line delays from runs of line and buffer at each clock. The comparator offsets are |mean| + 3 sigma over $seeds seeds, taken inward. pump_ratio_3sigma is null, since the ratio under mismatch needs the lock-pattern runs of the mismatch bench, which this bench does not repeat. pfd.dead_zone and selector.sampler_offset are not measured and are zero. $noise_source"] \
    vdd $vdd \
    td [format %.6g $td] \
    capacitance [format %.6g $capacitance] \
    leakage [format %.6g $leakage] \
    vfast [format %.6g [dict get $bias vfast]] \
    preset_time_constant [format %.6g $preset_tau] \
    thresholds [json::write object vhigh [dict get $bias vhigh] vlow [dict get $bias vlow] \
        vhigh_in [dict get $bias vhigh_in] vlow_in [dict get $bias vlow_in]] \
    comparator_offset [json::write object above [format %.6g [expr {-$offset_spread(above)}]] below [format %.6g $offset_spread(below)]] \
    line [json::write array {*}$line_sweeps] \
    pump [json::write object vctl [numbers $voltages] up $pump(up) down $pump(down)] \
    pump_ratio_3sigma null \
    pfd [json::write object reset_delay [format %.6g $reset_delay] dead_zone 0 release_delay [format %.6g $release_delay]] \
    injection [format %.6g [expr {$charge - $standing * $injection_period}]] \
    selector [json::write object shift_to_delayed [format %.6g [dict get $shifts rise]] shift_to_clock [format %.6g [dict get $shifts fall]] sampler_offset 0] \
    noise [json::write object {*}[concat {*}[lmap {key value} $noise_parameters {list $key [format %.6g $value]}]]] \
    comment [json::write string [format "injection is the net charge a cycle at band %d, trim %d, vctl %s V less the pump's standing current over a cycle (%.4g A)" \
        $injection_band $injection_trim [lindex $voltages $injection_index] $standing]]]
set table_path [file join $folder model_parameters.json]
set handle [open $table_path w]
puts $handle $parameters
close $handle

# model figures
set root [file dirname $here]
set python [file join $root .venv bin python]
set model_figures {}
set model_started [clock milliseconds]
# The model prints each figure as it is made, so those before a failure are kept and the rest are unmade.
attempt "model" {
    if {![file executable $python]} {error "no Python at $python"}
    set failed [catch {exec env PYTHONPATH=[file join $root model] $python -m ratstrobe_model figures $table_path 2>@1} output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {error "the model printed '$line'"}
            dict set model_figures $name $value
        }
    }
    if {$failed} {
        error "the model stopped on $table_path: [lindex [lsearch -all -inline -not -regexp [split $output \n] {^\w+ = \S+$}] end-1]"
    }
    foreach name {bandwidth_min_mhz bandwidth_max_mhz inl_ps pattern_jitter_ps random_jitter_ps relock_ns} {
        if {![dict exists $model_figures $name]} {error "the model printed no $name"}
    }
}
set model_seconds [expr {([clock milliseconds] - $model_started) / 1000.0}]

puts [format "td_ps = %.3f" [expr {$td * 1e12}]]
puts [format "select_slack_ps = %.3f" [expr {[blocks::least $changes slack] * 1e12}]]
puts [format "select_slack_rise_ps = %.3f" [expr {[blocks::least $changes slack rise] * 1e12}]]
puts [format "select_slack_fall_ps = %.3f" [expr {[blocks::least $changes slack fall] * 1e12}]]
puts [format "select_start_margin_ps = %.3f" [expr {[blocks::least $changes start_margin] * 1e12}]]
puts [format "select_end_slack_ps = %.3f" [expr {[blocks::least $changes end_slack] * 1e12}]]
puts [format "select_clock_to_output_ps = %.3f" [expr {[blocks::greatest $changes clock_to_output] * 1e12}]]
puts [format "select_arrival_ps = %.3f" [expr {[blocks::greatest $changes arrival] * 1e12}]]
puts [format "clock_high_2g4_ps = %.3f" [expr {$clock_high * 1e12}]]
puts [format "divider_ratio_1g6 = %.6f" $ratio(slow)]
puts [format "divider_ratio_2g4 = %.6f" $ratio(fast)]
puts [format "divider_ratio = %.6f" [blocks::farthest [list $ratio(slow) $ratio(fast)] 4.0]]
puts [format "pump_ratio_min = %.5f" $ratio_min]
puts [format "pump_ratio_max = %.5f" $ratio_max]
puts [format "pump_current_min_ua = %.4f" [expr {min($up_min, $down_min) * 1e6}]]
puts [format "pump_current_max_ua = %.4f" [expr {max($up_max, $down_max) * 1e6}]]
puts [format "pump_dump_offset_mv = %.4f" [expr {max(abs($offset_min), abs($offset_max)) * 1e3}]]
puts [format "pump_injection_as = %.4f" [expr {$charge * 1e18}]]
puts [format "pump_injection_ps = %.4f" $injection_ps]
foreach name {vhigh vhigh_in vlow_in vlow vfast} {
    puts [format "bias_%s_v = %.5f" $name [dict get $bias $name]]
}

# line, comparators, supply and bias
foreach note $line_notes {puts $note}
puts "bands and the clocks they serve: [join [lmap pair [dict get $figures served] {format "band %d at %.1f GHz" [lindex $pair 0] [expr {[lindex $pair 1] / 1e9}]}] {, }]"
foreach {name key} {span_min_ps span_min span_max_ps span_max} {
    if {[dict get $figures $key] eq ""} continue
    lassign [dict get $figures $key] value band clock
    puts [format "%s = %.2f" $name [expr {$value * 1e12}]]
    puts [format "%s_band = %d" [string range $name 0 end-3] $band]
    puts [format "%s_clock_ghz = %.1f" [string range $name 0 end-3] [expr {$clock / 1e9}]]
}
if {[dict get $figures overlap] ne ""} {
    lassign [dict get $figures overlap] value faster slower clock
    puts "band overlap between [format %.4f [dict get $figures inner_low]] and [format %.4f [dict get $figures inner_high]] V, least for bands $faster and $slower at [format %.1f [expr {$clock / 1e9}]] GHz"
    puts [format "band_overlap_ps = %.2f" [expr {$value * 1e12}]]
}
dict for {band by_clock} [dict get $figures gains] {
    dict for {clock gain} $by_clock {
        puts [format "line_gain_band%d_%s_ns_per_v = %.4f" $band [format %.0f [expr {$clock / 1e6}]] [expr {$gain * 1e9}]]
    }
}
foreach comparator {above below} {
    puts [format "comparator_%s_offset_3sigma_mv = %.3f" $comparator [expr {$offset_spread($comparator) * 1e3}]]
}
dict for {clock edges} $supply_edges {
    dict for {edge sides} $edges {
        if {[dict size $sides] < 2} continue
        puts [format "supply_%s_%s_ps_per_mv = %.4f" $edge [format %.0f [expr {$clock / 1e6}]] \
            [expr {([dict get $sides 1] - [dict get $sides -1]) / 20e-3 * 1e9}]]
    }
}
dict for {point duty} $duties {
    lassign $point clock code
    puts [format "duty_%s_code%d_pct = %.2f" [format %.0f [expr {$clock / 1e6}]] $code [expr {$duty * 100}]]
}
if {[dict size $duties] == 4} {
    puts [format "duty_min_pct = %.2f" [expr {[tcl::mathfunc::min {*}[dict values $duties]] * 100}]]
    puts [format "duty_max_pct = %.2f" [expr {[tcl::mathfunc::max {*}[dict values $duties]] * 100}]]
}
puts [format "bias_startup_ns = %.2f" [expr {$startup * 1e9}]]
puts [format "standby_leakage_na = %.4f" [expr {$leakage * 1e9}]]
puts [format "preset_time_constant_ns = %.3f" [expr {$preset_tau * 1e9}]]
puts [format "pfd_reset_delay_ps = %.2f" [expr {$reset_delay * 1e12}]]
puts [format "pfd_release_delay_ps = %.2f" [expr {$release_delay * 1e12}]]
puts [format "select_shift_to_delayed_ps = %.3f" [expr {[dict get $shifts rise] * 1e12}]]
puts [format "select_shift_to_clock_ps = %.3f" [expr {[dict get $shifts fall] * 1e12}]]
foreach line $noise_lines {puts $line}

# The model's figures. Random jitter is an estimate from the noise parameters, given where they were made.
if {[dict size $model_figures] > 0} {
    puts "model figures, from the phase-domain model on this run's table ([format %.1f $model_seconds] s):"
    dict for {name value} $model_figures {
        if {[string match random_jitter* $name] && !$noise_made} continue
        puts "$name = $value"
    }
    if {$noise_made} {puts "random_jitter_ps is an estimate from charge-kick sensitivities and .noise device sources, not a noise simulation"}
}
puts "blocks bench took [expr {[clock seconds] - $started}] s"
# The bench ends normally, since signoff reads no figure at all from a bench that exits with an error. The
# rows of the figures not made fail as not measured.
if {[llength $unmade] > 0} {
    puts "figures not made:"
    foreach problem $unmade {puts "  $problem"}
}
