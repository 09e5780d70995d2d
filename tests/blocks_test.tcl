package require tcltest
namespace import tcltest::*
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts measure.tcl]
source [file join $scripts deck.tcl]
source [file join $scripts ngspice.tcl]
source [file join $scripts blocks_deck.tcl]
source [file join $scripts blocks_measure.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A waveform of straight segments through {time value} corners, sampled every picosecond.
proc segments {corners stop} {
    set times {}
    set values {}
    set index 0
    for {set time 0.0} {$time <= $stop + 1e-18} {set time [expr {$time + 1e-12}]} {
        while {$index < [llength $corners] - 2 && [lindex $corners $index+1 0] <= $time} {incr index}
        lassign [lindex $corners $index] t0 v0
        lassign [lindex $corners $index+1] t1 v1
        if {$time <= $t0} {
            set value $v0
        } elseif {$time >= $t1} {
            set value $v1
        } else {
            set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# A clock of 10 ps edges that rises at first and then every period, high for high seconds.
proc clock_corners {first period high count {level 0.7}} {
    set corners {{0 0}}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$first + $k * $period}]
        lappend corners [list [expr {$rise - 5e-12}] 0] [list [expr {$rise + 5e-12}] $level]
        lappend corners [list [expr {$rise + $high - 5e-12}] $level] [list [expr {$rise + $high + 5e-12}] 0]
    }
    return $corners
}

proc step_corners {changes {level 0.7} {edge 10e-12} {start 0}} {
    set value [expr {$start ? $level : 0}]
    set corners [list [list 0 $value]]
    foreach change $changes {
        lappend corners [list [expr {$change - $edge / 2}] $value]
        set value [expr {$value > 0 ? 0 : $level}]
        lappend corners [list [expr {$change + $edge / 2}] $value]
    }
    return $corners
}

# edges and delays
test crossings-interpolated {a waveform's value between samples is interpolated} {
    blocks::value_at {0 1e-12 2e-12} {0.0 0.2 0.7} 1.5e-12
} 0.45
test value-outside {a time outside the waveform fails} -body {
    blocks::value_at {0 1e-12} {0 1} 2e-12
} -returnCodes error -match glob -result {*outside the waveform}
test delay-rise-not-fall {TD is read on rising edges, 80 ps, although the falls are 60 ps apart} {
    lassign [segments [clock_corners 100e-12 500e-12 250e-12 6] 3e-9] times clock
    lassign [segments [clock_corners 180e-12 500e-12 230e-12 6] 3e-9] - delayed
    set starts [measure::crossings $times $clock 0.35 rise]
    set ends [measure::crossings $times $delayed 0.35 rise]
    close_to [blocks::mean_delay $starts $ends 0 500e-12] 80e-12 1e-15
} 1
test delay-order {the delayed copy must follow its start edge; swapped inputs read 420 ps, not 80} {
    lassign [segments [clock_corners 100e-12 500e-12 250e-12 6] 3e-9] times clock
    lassign [segments [clock_corners 180e-12 500e-12 250e-12 6] 3e-9] - delayed
    close_to [blocks::mean_delay [measure::crossings $times $delayed 0.35 rise] \
        [measure::crossings $times $clock 0.35 rise] 0 500e-12] 420e-12 1e-15
} 1
test delay-missing-edge {a start edge with no end edge within a period fails} -body {
    blocks::mean_delay {1e-9 1.5e-9 2e-9} {1.08e-9 2.08e-9} 0 500e-12
} -returnCodes error -match glob -result {no end edge within a period*}
test delay-too-few {fewer than two pairs fail} -body {
    blocks::mean_delay {1e-9} {1.08e-9} 0 500e-12
} -returnCodes error -match glob -result {fewer than two edge pairs*}

# divider
proc rises {first period count} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {lappend edges [expr {$first + $k * $period}]}
    return $edges
}
test divider-four {clk4 at four clock periods reads 4} {
    set ratios [blocks::divider_ratios [rises 0 416.667e-12 40] [rises 30e-12 1666.668e-12 9] 1e-9]
    close_to [blocks::farthest $ratios 4.0] 4.0 1e-6
} 1
test divider-eight {a clk4 that skips a period reads 8, not 4} {
    set divided [rises 30e-12 1666.668e-12 9]
    set divided [lreplace $divided 3 3]
    close_to [blocks::farthest [blocks::divider_ratios [rises 0 416.667e-12 40] $divided 1e-9] 4.0] 8.0 1e-6
} 1
test divider-worst-both-orders {the period farthest from 4 is found wherever it stands} {
    list [blocks::farthest {4.001 3.98 4.0} 4.0] [blocks::farthest {3.98 4.001 4.0} 4.0] \
        [blocks::farthest {4.0 4.02 3.995} 4.0] [blocks::farthest {3.995 4.02} 4.0]
} {3.98 3.98 4.02 4.02}
test divider-no-edges {a divider that stops after one period fails} -body {
    blocks::divider_ratios [rises 0 416.667e-12 40] [rises 30e-12 1666.668e-12 2] 0
} -returnCodes error -match glob -result {fewer than two divided periods*}
test farthest-empty {no values fail} -body {
    blocks::farthest {} 4.0
} -returnCodes error -result {no values}

# select window: sel changes at 1.2 and 2.8 ns, 200 ps after clk4 rises. clkd falls next at 1.578 and 3.178 ns,
# clkd_mux is below 10 % from 1.584 and 3.184 ns, and clk_mux reaches 10 % again at 1.696 and 3.296 ns.
proc window_waves {select_rise select_fall {rise_edge 20e-12} {fall_edge 20e-12}} {
    set stop 4e-9
    set period 400e-12
    lassign [segments [clock_corners 100e-12 $period 200e-12 10] $stop] times clk_mux
    lassign [segments [clock_corners 180e-12 $period 200e-12 10] $stop] - clkd_mux
    lassign [segments [clock_corners 178e-12 $period 200e-12 10] $stop] - clkd
    lassign [segments [step_corners {1.0e-9 1.8e-9 2.6e-9 3.4e-9}] $stop] - clock4
    lassign [segments [step_corners {1.2e-9 2.8e-9}] $stop] - sel
    set select_corners [list {0 0} [list $select_rise 0] [list [expr {$select_rise + $rise_edge}] 0.7] \
        [list $select_fall 0.7] [list [expr {$select_fall + $fall_edge}] 0]]
    lassign [segments $select_corners $stop] - select
    set bar_corners [list {0 0.7} [list [expr {$select_rise + 5e-12}] 0.7] [list [expr {$select_rise + 25e-12}] 0] \
        [list [expr {$select_fall + 5e-12}] 0] [list [expr {$select_fall + 25e-12}] 0.7]]
    lassign [segments $bar_corners $stop] - select_bar
    lassign [segments [list {0 0} [list [expr {$select_rise + 20e-12}] 0.3] [list [expr {$select_rise + 30e-12}] 0]] $stop] - clkd_stack
    lassign [segments [list {0 0} [list [expr {$select_fall + 20e-12}] 0.3] [list [expr {$select_fall + 30e-12}] 0]] $stop] - clk_stack
    return [dict create time $times clock4 $clock4 sel $sel clkd $clkd clk_mux $clk_mux clkd_mux $clkd_mux \
        select $select select_bar $select_bar clk_stack $clk_stack clkd_stack $clkd_stack]
}
proc window_figure {results field {direction ""}} {
    format %.2f [expr {[blocks::least $results $field $direction] * 1e12}]
}
test window-known {a select that starts 18 ps into the window and settles 68.33 ps before its end} {
    set results [blocks::select_window [window_waves 1.6e-9 3.2e-9] 0.7 0.5e-9 3.5e-9]
    list [window_figure $results start_margin] [window_figure $results end_slack] [window_figure $results slack] \
        [format %.2f [expr {[blocks::greatest $results arrival] * 1e12}]] \
        [format %.2f [expr {[blocks::greatest $results clock_to_output] * 1e12}]]
} {18.00 68.33 18.00 200.00 32.00}
test window-rising-edge {a flop on the rising edge of clkd moves select 372 ps before the window opens} {
    set results [blocks::select_window [window_waves 1.21e-9 2.81e-9] 0.7 0.5e-9 3.5e-9]
    window_figure $results slack
} -372.00
test window-late {a select that settles after the next clk_mux rise has a negative slack} {
    set results [blocks::select_window [window_waves 1.69e-9 3.2e-9] 0.7 0.5e-9 3.5e-9]
    list [window_figure $results slack rise] [window_figure $results slack fall] [window_figure $results slack]
} {-21.67 18.00 -21.67}
test window-worst-both-orders {the worse change is taken whether it is the rise or the fall} {
    set first [blocks::select_window [window_waves 1.69e-9 3.2e-9] 0.7 0.5e-9 3.5e-9]
    set second [blocks::select_window [window_waves 1.6e-9 3.29e-9] 0.7 0.5e-9 3.5e-9]
    list [window_figure $first slack] [window_figure $second slack] [window_figure $second slack rise] \
        [window_figure $second slack fall]
} {-21.67 -21.67 18.00 -21.67}
test window-slow-edge {a slow rise of select takes its slack from the end of the window} {
    set results [blocks::select_window [window_waves 1.6e-9 3.2e-9 100e-12] 0.7 0.5e-9 3.5e-9]
    list [window_figure $results start_margin rise] [window_figure $results slack rise]
} {23.00 6.00}
test window-one-direction {a sel that only rises fails} -body {
    set waves [window_waves 1.6e-9 3.2e-9]
    lassign [segments [step_corners {1.2e-9}] 4e-9] - sel
    blocks::select_window [dict replace $waves sel $sel] 0.7 0.5e-9 3.5e-9
} -returnCodes error -match glob -result {sel does not both rise and fall between*}
test window-missing-wave {a missing waveform fails} -body {
    blocks::select_window [dict remove [window_waves 1.6e-9 3.2e-9] clk_stack] 0.7 0.5e-9 3.5e-9
} -returnCodes error -result {no clk_stack waveform}
test window-select-stuck {a select that never moves fails} -body {
    set waves [window_waves 1.6e-9 3.2e-9]
    blocks::select_window [dict replace $waves select [lrepeat [llength [dict get $waves time]] 0.0]] 0.7 0.5e-9 3.5e-9
} -returnCodes error -match glob -result {no rise through*}

# charge
test charge-known {5 uA for 10 ps each 500 ps cycle is 50 aC a cycle} {
    set corners {{0 0}}
    for {set k 0} {$k < 6} {incr k} {
        set start [expr {100e-12 + $k * 500e-12}]
        lappend corners [list $start 0] [list [expr {$start + 1e-12}] 5e-6] [list [expr {$start + 10e-12}] 5e-6] \
            [list [expr {$start + 11e-12}] 0]
    }
    lassign [segments $corners 3e-9] times currents
    close_to [blocks::charge_per_cycle $times $currents 350e-12 500e-12 4] 50e-18 1e-21
} 1
test charge-sign {a current drawn out of vctl gives a negative charge} {
    lassign [segments {{0 0} {1e-9 0} {1.001e-9 -2e-6} {1.02e-9 -2e-6} {1.021e-9 0}} 3e-9] times currents
    expr {[blocks::charge_per_cycle $times $currents 0.75e-9 500e-12 1] < 0}
} 1
test charge-outside {a window past the end of the run fails} -body {
    lassign [segments {{0 0} {1e-9 0}} 1e-9] times currents
    blocks::charge_per_cycle $times $currents 0.5e-9 500e-12 2
} -returnCodes error -match glob -result {*outside the waveform}

# pump and bias lines
set voltages {0.25 0.3}
proc dc_log {voltages {extra {}} {skip {}}} {
    set lines {"bias vhigh 0.5" "bias vhigh_in 0.48" "bias vlow_in 0.27" "bias vlow 0.25" "bias vfast 0.47" "bias nbias 0.33"}
    foreach band {0 1 2 3} {
        foreach trim {0 1 2 3} {
            foreach voltage $voltages {
                set up [expr {($band == 2 && $trim == 1 && $voltage == 0.3) ? 5.1e-06 : 4e-06}]
                set down [expr {($band == 3 && $trim == 2 && $voltage == 0.25) ? 4.2e-06 : 4e-06}]
                if {"settled $band $trim $voltage" ni $skip} {lappend lines "settled $band $trim $voltage -1e-09 -0.0002 0.49"}
                lappend lines "up $band $trim $voltage [expr {$up - 1e-9}]" "down $band $trim $voltage [expr {-$down - 1e-9}]"
            }
        }
    }
    return [join [concat $lines $extra] \n]
}
test pump-ratio {up and down currents less the settled one give the ratio, up over down} {
    set currents [blocks::pump_currents [blocks::dc_results [dc_log $voltages] $voltages]]
    lassign [blocks::field_range $currents ratio] least greatest
    list [format %.5f $least] [format %.5f $greatest] [format %.4g [dict get $currents {2 1 1} up]] \
        [format %.4g [dict get $currents {3 2 0} down]]
} {0.95238 1.27500 5.1e-06 4.2e-06}
test pump-bias {the bias lines are read by name} {
    dict get [blocks::dc_results [dc_log $voltages] $voltages] bias vlow_in
} 0.27
test pump-swapped-sign {a source that draws current out of vctl with up on fails} -body {
    regsub -line {^up 1 3 0.25 \S+$} [dc_log $voltages] {up 1 3 0.25 -4e-06} log
    blocks::pump_currents [blocks::dc_results $log $voltages]
} -returnCodes error -result {up draws current out of vctl at band 1 trim 3 point 0}
test pump-missing-point {a missing point fails} -body {
    blocks::dc_results [dc_log $voltages {} {{settled 2 2 0.3}}] $voltages
} -returnCodes error -result {no settled point at band 2 trim 2 vctl 0.3}
test pump-garbled-line {a line cut short fails} -body {
    blocks::dc_results [dc_log $voltages {{down 0 0 0.25 -4.0E-}}] $voltages
} -returnCodes error -match glob -result {unparsed line*}
test pump-repeated-point {a point given twice fails} -body {
    blocks::dc_results [dc_log $voltages {{up 0 0 0.25 4e-06}}] $voltages
} -returnCodes error -match glob -result {up point band 0 trim 0 vctl 0.25 given twice}
test pump-foreign-point {a point at no control voltage fails} -body {
    blocks::dc_results [dc_log $voltages {{up 0 0 0.27 4e-06}}] $voltages
} -returnCodes error -match glob -result {*is at no control point}
test bias-missing {a missing threshold fails} -body {
    blocks::dc_results [string map {"bias vfast 0.47\n" ""} [dc_log $voltages]] $voltages
} -returnCodes error -result {no bias vfast}

# deck text
set folder [makeDirectory blocks_netlist]
set netlist [file join $folder cells.spice]
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
test ports-by-name {a block's ports are joined by name, whatever their order} {
    write_file $netlist ".subckt vcdl vdd vss in vctl nbias band1 band0 out\n.ends\n.subckt buffer vdd vss in\n+ nbias out\n.ends\n"
    string trim [blocks::top $netlist {vcdl buffer}]
} "Xvcdl vdd_dll 0 clk vctl nbias band1 band0 line vcdl\nXbuffer vdd_dll 0 line nbias strobe buffer\nCwire_nbias nbias 0 {cwire}\nCwire_vctl vctl 0 {cwire}\nCwire_line line 0 {cwire}"
test ports-unknown {a port with no net in the analog top fails} -body {
    write_file $netlist ".subckt buffer vdd vss in vtrim out\n.ends\n"
    blocks::top $netlist {buffer}
} -returnCodes error -result {port vtrim of buffer has no net in the analog top}
test ports-missing-block {a block missing from the netlist fails} -body {
    write_file $netlist ".subckt buffer vdd vss in out\n.ends\n"
    blocks::top $netlist {pump}
} -returnCodes error -match glob -result {*has no subcircuit pump}
test clock-high-time {the bench clock's high time is lengthened} {
    regexp {\{period/2-20p\+high_extra\}} [blocks::clock_parts]
} 1

# ngspice runs
proc fake_run {name log {err ""}} {
    set run [file join $::folder $name]
    file mkdir $run
    write_file [file join $run run.log] $log
    write_file [file join $run run.err] $err
    return [open "|true" r]
}
test run-timestep {a run that stopped with a time step too small fails though ngspice exits 0} -body {
    ngspice::finish $folder stopped [fake_run stopped "td_ps = 80\n" "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n"]
} -returnCodes error -match glob -result {ngspice run stopped stopped (Timestep too small)*}
test run-error {an error in the log fails} -body {
    ngspice::finish $folder failed [fake_run failed "Error: no such vector v(clk)\n"]
} -returnCodes error -match glob -result {ngspice run failed stopped*}
test run-clean {a clean run returns its output} {
    ngspice::finish $folder clean [fake_run clean "td_ps = 80\n" "Note: Starting dynamic gmin stepping\n"]
} "td_ps = 80\n"
test run-no-log {a run that left no log fails} -body {
    file mkdir [file join $folder empty]
    ngspice::finish $folder empty [open "|true" r]
} -returnCodes error -match glob -result {ngspice run empty left no run.log*}
test logged-value {a value is read by name, and a missing or garbled one fails} {
    list [ngspice::logged_value "a = 1\nsupply_current = -2.5e-05\n" supply_current] \
        [catch {ngspice::logged_value "supply_current = nan-ish\n" supply_current}] \
        [catch {ngspice::logged_value "other = 1\n" supply_current}]
} {-2.5e-05 1 1}
removeDirectory blocks_netlist

# model tables
proc pump_currents_of {up down} {
    set currents {}
    foreach band {0 1 2 3} {
        foreach trim {0 1 2 3} {
            foreach index {0 1} {
                dict set currents [list $band $trim $index] [dict create up [expr {$up + $index * 1e-6}] down $down]
            }
        }
    }
    return $currents
}
test pump-table-sides {up and down currents land under their own names, point by point} {
    package require json
    set table [json::json2dict [blocks::pump_table [pump_currents_of 4e-6 3e-6] {0.3 0.4}]]
    list [dict get $table vctl] [dict get $table up 2,1] [dict get $table down 2,1]
} {{0.3 0.4} {4e-06 5e-06} {3e-06 3e-06}}
test pump-table-missing {a band and trim without its current fails} -body {
    blocks::pump_table [dict remove [pump_currents_of 4e-6 3e-6] {3 3 1}] {0.3 0.4}
} -returnCodes error -result {no pump current at band 3, trim 3, point 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "blocks: $passed passed, $failed failed"
exit [expr {$failed > 0}]
