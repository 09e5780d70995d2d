package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]
source [file join $scripts measure.tcl]
source [file join $scripts deck.tcl]
source [file join $scripts ngspice.tcl]
source [file join $scripts blocks_deck.tcl]
source [file join $scripts blocks_measure.tcl]
source [file join $scripts blocks_runs.tcl]
source [file join $scripts mismatch_measure.tcl]
source [file join $scripts mismatch_deck.tcl]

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
test td-mux-inputs {TD is read from the clk_mux rise to the clkd_mux rise, 80 ps} {
    lassign [segments [clock_corners 100e-12 500e-12 250e-12 6] 3e-9] times clock
    lassign [segments [clock_corners 180e-12 500e-12 250e-12 6] 3e-9] - delayed
    close_to [blocks::td [dict create time $times v(xselector.clk_mux) $clock v(xselector.clkd_mux) $delayed] 0.35 0] 80e-12 1e-15
} 1
test td-swapped {swapped mux inputs read 420 ps, not 80} {
    lassign [segments [clock_corners 100e-12 500e-12 250e-12 6] 3e-9] times clock
    lassign [segments [clock_corners 180e-12 500e-12 250e-12 6] 3e-9] - delayed
    close_to [blocks::td [dict create time $times v(xselector.clk_mux) $delayed v(xselector.clkd_mux) $clock] 0.35 0] 420e-12 1e-15
} 1
test td-missing-vector {a run without the delayed mux input fails} -body {
    blocks::td [dict create time {0 1e-12} v(xselector.clk_mux) {0 0.7}] 0.35 0
} -returnCodes error -match glob -result {*clkd_mux*}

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
        foreach trim {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            foreach voltage $voltages {
                set up [expr {($band == 2 && $trim == 1 && $voltage == 0.3) ? 5.1e-06 : 4e-06}]
                set down [expr {($band == 3 && $trim == 14 && $voltage == 0.25) ? 4.2e-06 : 4e-06}]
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
        [format %.4g [dict get $currents {3 14 0} down]]
} {0.95238 1.27500 5.1e-06 4.2e-06}
test pump-bias {the bias lines are read by name} {
    dict get [blocks::dc_results [dc_log $voltages] $voltages] bias vlow_in
} 0.27
test pump-swapped-sign {a source that draws current out of vctl with up on fails} -body {
    regsub -line {^up 1 11 0.25 \S+$} [dc_log $voltages] {up 1 11 0.25 -4e-06} log
    blocks::pump_currents [blocks::dc_results $log $voltages]
} -returnCodes error -result {up draws current out of vctl at band 1 trim 11 point 0}
test pump-missing-point {a missing point fails} -body {
    blocks::dc_results [dc_log $voltages {} {{settled 2 15 0.3}}] $voltages
} -returnCodes error -result {no settled point at band 2 trim 15 vctl 0.3}
test pump-foreign-trim {a point at a trim the pump does not have fails} -body {
    blocks::dc_results [dc_log $voltages {{up 0 16 0.25 4e-06}}] $voltages
} -returnCodes error -result {line 'up 0 16 0.25 4e-06' names no band and trim of the deck}
test pump-settings {a deck of some settings reads those alone, and a point of another setting fails} {
    set log [join [lsearch -all -inline -regexp [split [dc_log $voltages] \n] {^bias |^\S+ 0 \S+ |^\S+ [123] 9 }] \n]
    set settings [concat [lmap trim {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {list 0 $trim}] {{1 9} {2 9} {3 9}}]
    set currents [blocks::pump_currents [blocks::dc_results $log $voltages $settings]]
    list [dict size $currents] [catch {blocks::dc_results $log $voltages [concat $settings {{1 4}}]} message] $message \
        [catch {blocks::dc_results [dc_log $voltages] $voltages $settings}]
} {38 1 {no settled point at band 1 trim 4 vctl 0.25} 1}
proc composed_source {} {
    set currents {}
    foreach index {0 1} scale {1.0 1.1} {
        foreach trim {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            set up [expr {1e-6 * (1 + 0.1 * $trim) * $scale}]
            dict set currents [list 0 $trim $index] [dict create up $up down [expr {$up / 1.01}] ratio 1.01 offset 1e-4]
        }
        foreach band {1 2 3} {
            set up [expr {2e-6 * $band * $scale}]
            dict set currents [list $band 9 $index] [dict create up $up down [expr {$up * 1.02}] ratio [expr {1 / 1.02}] offset [expr {$band * 1e-3}]]
        }
    }
    return $currents
}
test pump-composed {a band's current at a trim is its current at trim 9 times band 0's ratio of the two trims} {
    set composed [blocks::composed_currents [composed_source] {0.25 0.5} 9]
    set value [dict get $composed {2 15 1}]
    list [dict size $composed] [format %.5g [dict get $value up]] [format %.5g [dict get $value down]] \
        [format %.4f [dict get $value ratio]] [dict get $value offset] [format %.5g [dict get $composed {3 0 0} up]] \
        [format %.5g [dict get $composed {0 15 0} up]]
} {128 5.7895e-06 5.9053e-06 0.9804 0.002 3.1579e-06 2.5e-06}
test pump-composed-missing {a band without its reference trim, or band 0 without a trim, fails} {
    list [catch {blocks::composed_currents [dict remove [composed_source] {3 9 1}] {0.25 0.5} 9} message] $message \
        [catch {blocks::composed_currents [dict remove [composed_source] {0 4 0}] {0.25 0.5} 9} message] $message
} {1 {no pump current at band 3, trim 9, point 1} 1 {no pump current at band 0, trim 4, point 0}}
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
test run-error-one-line {an error line after a blank line is named on one line, not opening a line of its own} -body {
    set status [catch {ngspice::finish $folder blank [fake_run blank "" "Note: gmin stepping\n\nError: singular matrix\n"]} message]
    list $status [string first "\n" $message] [string match {ngspice run blank stopped (Error: singular matrix); see *} $message]
} -result {1 -1 1}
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
# line delay: clock rises every 625 ps from 24 ps, strobe edges 470 ps behind them
proc line_edges {delays {first 24e-12} {period 625e-12}} {
    set clocks {}
    set strobes {}
    set k 0
    foreach delay $delays {
        set clock [expr {$first + $k * $period}]
        lappend clocks $clock
        if {$delay ne "lost"} {lappend strobes [expr {$clock + $delay}]}
        incr k
    }
    return [list $clocks $strobes]
}
test line-delay-known {the third edge's delay, 470 ps, from edges paired by count} {
    lassign [line_edges {480e-12 471e-12 470e-12 470e-12}] clocks strobes
    lassign [blocks::line_delay $clocks [linsert $strobes 0 5e-12] 625e-12 5e-12 2] delay reason
    list [close_to $delay 470e-12 1e-16] $reason
} {1 {}}
test line-delay-beyond {a delay of 1.5 periods or more is null, and the count pairing tells it from 0.5 periods} {
    lassign [line_edges {1000e-12 1000e-12 1000e-12 1000e-12} 24e-12 416.667e-12] clocks strobes
    blocks::line_delay $clocks $strobes 416.667e-12 5e-12 2
} {null {beyond 1.5 periods}}
test line-delay-lost {a lost edge shifts the pairing and reads beyond 1.5 periods} {
    lassign [line_edges {600e-12 lost 600e-12 600e-12}] clocks strobes
    blocks::line_delay $clocks $strobes 625e-12 5e-12 2
} {null {beyond 1.5 periods}}
test line-delay-unsteady {two delays 6 ps apart are unsteady, in either order} {
    lassign [line_edges {470e-12 464e-12 470e-12 470e-12}] clocks strobes
    lassign [line_edges {470e-12 476e-12 470e-12 470e-12}] other_clocks other_strobes
    list [blocks::line_delay $clocks $strobes 625e-12 5e-12 2] [blocks::line_delay $other_clocks $other_strobes 625e-12 5e-12 2]
} {{null unsteady} {null unsteady}}
test line-delay-no-edges {a strobe that stops is null} {
    lassign [line_edges {470e-12 470e-12 lost lost}] clocks strobes
    blocks::line_delay $clocks $strobes 625e-12 5e-12 2
} {null {no edge}}
test line-delay-later {read at a later clock rise, the fifth, after the line has settled} {
    lassign [line_edges {700e-12 685e-12 674e-12 671e-12 670e-12 670e-12}] clocks strobes
    list [lindex [blocks::line_delay $clocks $strobes 625e-12 5e-12 2] 1] \
        [format %.4g [lindex [blocks::line_delay $clocks $strobes 625e-12 5e-12 4] 0]]
} {unsteady 6.7e-10}
test line-delay-falls {falling edges paired the same way give their own delay} {
    lassign [line_edges {455e-12 452e-12 452e-12 452e-12} 336e-12] clocks strobes
    format %.4g [lindex [blocks::line_delay $clocks $strobes 625e-12 5e-12 3] 0]
} 4.52e-10
test line-delay-no-clock {a clock that rises twice fails} -body {
    blocks::line_delay {24e-12 649e-12} {500e-12} 625e-12 5e-12 2
} -returnCodes error -match glob -result {the clock rises 2 times*}

# line tables: delay falls from 800 to 400 ps as vctl rises from 0.25 to 0.45 V
test table-at {straight-line value between points, null outside and past a null point} {
    list [format %.4g [blocks::table_at {0.25 0.35 0.45} {800e-12 600e-12 400e-12} 0.30]] \
        [blocks::table_at {0.25 0.35 0.45} {800e-12 600e-12 400e-12} 0.50] \
        [blocks::table_at {0.45 0.35 0.25} {400e-12 null 800e-12} 0.30]
} {7e-10 null null}
test replaced-note {a replaced run's failure on one line, with ngspice's words for a stopped run put plainly} {
    list [runs::replaced_note "ngspice run pattern_seed1_high stopped\n   (Timestep too small); see x/run.err"] \
        [runs::replaced_note "ngspice run fine_1 stopped (Error: The operating point could not be simulated successfully.)"]
} {{ngspice run pattern_seed1_high stopped (time step too small); see x/run.err} {ngspice run fine_1 stopped (Error: The operating point could not be simulated successfully.)}}
test on-level {a threshold within 1 uV of a level moves onto it, and one 2 uV away stays} {
    set sweep {{0.256575 0.276539 0.303598} {null 869.7e-12 775.7e-12}}
    list [blocks::on_level $sweep 0.2765386] [blocks::on_level $sweep 0.2765394] [blocks::on_level $sweep 0.276537] \
        [format %.4g [blocks::table_at {*}[blocks::from_fast_end $sweep] [blocks::on_level $sweep 0.2765386]]] \
        [blocks::table_at {*}[blocks::from_fast_end $sweep] 0.2765386]
} {0.276539 0.276539 0.276537 8.697e-10 null}
test holds-known {vctl that gives a delay, counted from the fast end} {
    list [format %.4g [blocks::holds {{0.25 0.35 0.45} {800e-12 600e-12 400e-12}} 500e-12]] \
        [blocks::holds {{0.25 0.35 0.45} {null 600e-12 400e-12}} 700e-12] \
        [blocks::holds {{0.25 0.35 0.45} {800e-12 600e-12 400e-12}} 350e-12]
} {0.4 null null}
test holds-rising {a delay that rises with vctl fails} -body {
    blocks::holds {{0.25 0.35 0.45} {400e-12 600e-12 800e-12}} 500e-12
} -returnCodes error -match glob -result {the line's delay does not rise*}

# Two bands at two clocks, delay = fast + slope (0.45 - vctl). At 2.4 GHz band 1 passes only its two
# fastest points. Overlap between 0.30 and 0.40 V is band 0 at 0.30 V less band 1 at 0.40 V.
proc band_sweep {fast slope {nulls 0}} {
    set vctls {0.25 0.30 0.35 0.40 0.45}
    set delays [lmap vctl $vctls {expr {$fast + $slope * (0.45 - $vctl)}}]
    for {set k 0} {$k < $nulls} {incr k} {lset delays $k null}
    return [list $vctls $delays]
}
proc line_sweeps {order} {
    set sweeps [dict create]
    foreach clock $order {
        if {$clock == 1.6e9} {
            dict set sweeps $clock 0 [band_sweep 400e-12 2e-9]
            dict set sweeps $clock 1 [band_sweep 560e-12 2e-9]
        } else {
            dict set sweeps $clock 0 [band_sweep 390e-12 2e-9]
            dict set sweeps $clock 1 [band_sweep 540e-12 2e-9 3]
        }
    }
    return $sweeps
}
set line_thresholds {vhigh 0.45 vlow 0.25 vhigh_in 0.42 vlow_in 0.28}
set line_offsets {above 0.02 below 0.02}
test line-figures-known {span, overlap, gain and the clocks each band serves, in both orders of the clocks} {
    set results {}
    foreach order {{1.6e9 2.4e9} {2.4e9 1.6e9}} {
        set figures [blocks::line_figures [line_sweeps $order] 100e-12 $line_thresholds $line_offsets]
        lassign [dict get $figures span_min] value band clock
        lappend results [format "%.1f %d %.2g" [expr {$value * 1e12}] $band $clock]
        lassign [dict get $figures span_max] value band clock
        lappend results [format "%.1f %d %.2g" [expr {$value * 1e12}] $band $clock]
        lassign [dict get $figures overlap] value faster slower clock
        lappend results [format "%.1f %.2g" [expr {$value * 1e12}] $clock]
        lappend results [lsort [dict get $figures served]]
        lappend results [format %.2f [expr {[dict get $figures gains 0 1.6e9] * 1e9}]]
    }
    set results
} {{390.0 0 2.4e+09} {960.0 1 1.6e+09} {40.0 1.6e+09} {{0 1.6e9} {0 2.4e9} {1 1.6e9}} 2.00 {390.0 0 2.4e+09} {960.0 1 1.6e+09} {40.0 1.6e+09} {{0 1.6e9} {0 2.4e9} {1 1.6e9}} 2.00}
test line-figures-offsets {the comparators' offsets move the thresholds inward, 120 ps of overlap at the acceptance thresholds and 40 ps with 40 mV off the upper one} {
    set results {}
    foreach offsets {{above 0.0 below 0.0} {above 0.04 below 0.0}} {
        set figures [blocks::line_figures [line_sweeps {1.6e9}] 100e-12 $line_thresholds $offsets]
        lappend results [format %.1f [expr {[lindex [dict get $figures overlap] 0] * 1e12}]] [dict get $figures inner_high]
    }
    set results
} {120.0 0.42 40.0 0.38}
test line-figures-least-overlap {the least overlap is found at whichever clock gives it} {
    set first [dict create 1.6e9 [dict create 0 [band_sweep 400e-12 2e-9] 1 [band_sweep 560e-12 2e-9]] \
        2.0e9 [dict create 0 [band_sweep 400e-12 2e-9] 1 [band_sweep 500e-12 2e-9]]]
    set second [dict create 1.6e9 [dict create 0 [band_sweep 400e-12 2e-9] 1 [band_sweep 500e-12 2e-9]] \
        2.0e9 [dict create 0 [band_sweep 340e-12 2e-9] 1 [band_sweep 500e-12 2e-9]]]
    lmap sweeps [list $first $second] {
        lassign [dict get [blocks::line_figures $sweeps 100e-12 $line_thresholds $line_offsets] overlap] value - - clock
        format "%.1f %.2g" [expr {$value * 1e12}] $clock
    }
} {{40.0 1.6e+09} {40.0 2e+09}}
test line-figures-not-served {a band that does not serve the clock gives no overlap there, and a clock no band serves is named} {
    set sweeps [dict create 2.4e9 [dict create 0 [band_sweep 390e-12 2e-9] 1 [band_sweep 540e-12 2e-9 3]] \
        1.6e9 [dict create 0 [band_sweep 900e-12 2e-9] 1 [band_sweep 1200e-12 2e-9 4]]]
    set figures [blocks::line_figures $sweeps 100e-12 $line_thresholds $line_offsets]
    list [dict get $figures overlap] [dict get $figures problems]
} {{} {{no band serves 1.6 GHz} {band overlap: bands 0 and 1 serve no clock together where both pass the acceptance thresholds}}}
test line-figures-no-range {offsets that close the acceptance range fail} -body {
    blocks::line_figures [line_sweeps {1.6e9}] 100e-12 $line_thresholds {above 0.1 below 0.1}
} -returnCodes error -match glob -result {*leave no range}
test lock-point {the fastest band with the code range inside the acceptance thresholds, in either order of the bands served} {
    set sweeps [dict create 1.6e9 [dict create 0 [band_sweep 400e-12 1.7e-9] 1 [band_sweep 560e-12 2e-9]]]
    lmap served {{{0 1.6e9} {1 1.6e9}} {{1 1.6e9} {0 1.6e9}}} {
        lassign [blocks::lock_point $sweeps $served 1.6e9 32 100e-12 $line_thresholds] band vctl
        format "%d %.4f" $band $vctl
    }
} {{1 0.3925} {1 0.3925}}
test lock-point-fastest {where no band keeps the codes inside the acceptance thresholds, the fastest that serves} {
    set sweeps [dict create 1.6e9 [dict create 0 [band_sweep 400e-12 1.7e-9] 1 [band_sweep 900e-12 2e-9]]]
    lassign [blocks::lock_point $sweeps {{0 1.6e9}} 1.6e9 0 100e-12 $line_thresholds] band vctl
    format "%d %.4f" $band $vctl
} {0 0.3176}
test lock-point-none {a clock that no band serves fails} -body {
    blocks::lock_point [line_sweeps {1.6e9}] {{0 2.4e9}} 1.6e9 32 100e-12 $line_thresholds
} -returnCodes error -result {no band serves 1.6 GHz}

test fill-levels {the middle of each band's gap after its last level that passes, from the fast end} {
    set points {
        {0.50 {{300e-12 {}} {400e-12 {}}}}
        {0.40 {{350e-12 {}} {null {no edge}}}}
        {0.30 {{null unsteady} {null {no edge}}}}
    }
    list [blocks::fill_levels $points] [blocks::fill_levels [lrange $points 0 1]] \
        [blocks::fill_levels {{0.5 {{3e-10 {}}}} {0.4 {{4e-10 {}}}}}] [blocks::fill_levels {{0.5 {{null x}}} {0.4 {{null x}}}}]
} {{{0.45 1} {0.35 0}} {{0.45 1}} {} {}}
test fill-levels-shared {two bands with one gap share its middle} {
    blocks::fill_levels {{0.5 {{3e-10 {}} {4e-10 {}} {5e-10 {}}}} {0.4 {{null x} {null x} {6e-10 {}}}}}
} {{0.45 {0 1}}}
test fill-between {a band not run at a middle takes the straight line between its levels, or null past its last one} {
    set points {
        {0.50 {{300e-12 {}} {400e-12 {}}}}
        {0.40 {{350e-12 {}} {null {no edge}}}}
        {0.30 {{450e-12 {}} {600e-12 {}}}}
    }
    list [format %.4g [lindex [blocks::between $points 0 0.45] 0]] [lindex [blocks::between $points 1 0.35] 0] \
        [format %.4g [lindex [blocks::between $points 0 0.35] 0]] [lindex [blocks::between $points 0 0.25] 0]
} {3.25e-10 null 4e-10 null}
# standby and preset
test standby-parse {standby currents and preset points are read, other lines are left} {
    set log "bias vhigh 0.47\nsettled 0 0 0.25 1e-9 2e-4 0.4\nstandby 0.25 -1e-09\nstandby 0.45 -2e-09\npreset 0.43 1e-06\npreset 0.45 -1e-07\n"
    set results [blocks::standby_results $log {0.25 0.45}]
    list [dict get $results standby 0.45] [dict size [dict get $results preset]]
} {-2e-09 2}
test standby-garbled {a nan, a missing standby point or a missing preset point fails} {
    set presets "preset 0.43 1e-06\npreset 0.45 -1e-07\n"
    list [catch {blocks::standby_results "standby 0.25 nan\n$presets" {0.25}}] \
        [catch {blocks::standby_results $presets {0.25}}] \
        [catch {blocks::standby_results "standby 0.25 -1e-09\npreset 0.43 1e-06\n" {0.25}}] \
        [catch {blocks::standby_results "standby 0.25 -1e-09\nstandby 0.25 -1e-09\n$presets" {0.25}}]
} {1 1 1 1}
test standby-leakage {the largest current out of vctl less the shunt's, found in both orders, with its sign} {
    list [format %.3g [blocks::standby_leakage {0.25 -1.25e-09 0.45 -2.45e-09} 1e9]] \
        [format %.3g [blocks::standby_leakage {0.45 -2.45e-09 0.25 -1.25e-09} 1e9]] \
        [format %.3g [blocks::standby_leakage {0.25 1e-09 0.45 -0.95e-09} 1e9]]
} {2e-09 2e-09 -1.25e-09}
test preset-time-constant {6 pF over 0.1 mS is 60 ns in both orders, and a switch that pushes away fails} {
    list [format %.4g [blocks::preset_time_constant {0.43 1e-06 0.45 -1e-06} 6e-12]] \
        [format %.4g [blocks::preset_time_constant {0.45 -1e-06 0.43 1e-06} 6e-12]] \
        [catch {blocks::preset_time_constant {0.43 -1e-06 0.45 1e-06} 6e-12}]
} {6e-08 6e-08 1}
test loop-capacitance {the pump's vctl capacitor with cscale, and an unreadable one fails} {
    write_file $netlist ".subckt pump vdd vss vctl\nCd dump vss {2p*cscale}\nCl vctl vss {5p*cscale}\n.ends\n"
    set value [blocks::loop_capacitance $netlist 1.2]
    write_file $netlist ".subckt pump vdd vss vctl\nCl vctl vss 5p\n.ends\n"
    set fixed [catch {blocks::loop_capacitance $netlist 1.2}]
    write_file $netlist ".subckt pump vdd vss vctl\nCd dump vss {2p*cscale}\n.ends\n"
    list [format %.3g $value] $fixed [catch {blocks::loop_capacitance $netlist 1.2}]
} {6e-12 1 1}
test standby-deck {the standby steps open the switches, set band 0, trim 9, and close the preset last} {
    set text [blocks::standby_steps 0.7 {0.25 0.5}]
    list [regexp {alter Vpump_enable dc=0} $text] [regexp {alter Vtrim3 dc=0.7} $text] [regexp {alter Vtrim2 dc=0\n} $text] \
        [regexp {alter Vtrim1 dc=0\n} $text] [regexp {alter Vtrim0 dc=0.7} $text] [regexp -all {echo standby} $text] \
        [expr {[string first "alter Vpreset dc=0.7" $text] > [string last "echo standby" $text]}]
} {1 1 1 1 1 2 1}

# comparators: above trips 5 mV over a threshold of 0.474 V, below 3 mV under 0.237 V
proc comparator_sweep {threshold trip direction} {
    set vctl {}
    set output {}
    set levels {}
    for {set k -20} {$k <= 20} {incr k} {
        set value [expr {$threshold + $k * 0.001}]
        lappend vctl $value
        set high [expr {$value > $trip}]
        lappend output [expr {($direction eq "rise") == $high ? 0.665 : 0.0}]
        lappend levels $threshold
    }
    return [dict create v(vctl) $vctl v(out) $output v(threshold) $levels]
}
test comparator-offset {trip point less threshold with its sign, for a rising and a falling output} {
    list [format %.4f [blocks::comparator_offset [comparator_sweep 0.474 0.4790 rise] v(out) v(threshold) 0.3325 rise]] \
        [format %.4f [blocks::comparator_offset [comparator_sweep 0.237 0.2340 fall] v(out) v(threshold) 0.3325 fall]]
} {0.0055 -0.0025}
test comparator-no-trip {an output that never crosses, one read in the wrong direction, or a missing vector fails} {
    list [catch {blocks::comparator_offset [comparator_sweep 0.474 0.9 rise] v(out) v(threshold) 0.3325 rise}] \
        [catch {blocks::comparator_offset [comparator_sweep 0.474 0.479 rise] v(out) v(threshold) 0.3325 fall}] \
        [catch {blocks::comparator_offset [comparator_sweep 0.474 0.479 rise] v(out) v(vhigh) 0.3325 rise}]
} {1 1 1}
test read-sweep {a DC sweep's vectors by name, and a garbled one or a cut one fails} {
    write_file $netlist " v-sweep v(sweep) v(above_1)\n 0.40 0.40 0.0\n 0.41 0.41 0.7\n"
    set table [blocks::read_sweep $netlist]
    write_file $netlist " v-sweep v(sweep) v(above_1)\n 0.40 0.40 0.0\n 0.41 0.41 nan\n"
    set garbled [catch {blocks::read_sweep $netlist}]
    write_file $netlist " v-sweep v(sweep) v(above_1)\n 0.40 0.40 0.0\n 0.41 0.41\n"
    list [dict get $table v(above_1)] $garbled [catch {blocks::read_sweep $netlist}]
} {{0.0 0.7} 1 1}
test read-sweep-reverse {a sweep made from the top down reads from the bottom up, so a rise stays a rise} {
    write_file $netlist " v-sweep v(vctl) v(above_1)\n 2 0.42 0.7\n 1 0.41 0.7\n 0 0.40 0.0\n"
    set table [blocks::read_sweep $netlist]
    list [dict get $table sweep] [dict get $table v(vctl)] [dict get $table v(above_1)] \
        [format %.3f [lindex [measure::crossings [dict get $table v(vctl)] [dict get $table v(above_1)] 0.35 rise] 0]]
} {{0 1 2} {0.40 0.41 0.42} {0.0 0.7 0.7} 0.405}
test spread-known {|mean| + 3 sigma, and its mean's sign does not matter} {
    list [format %.4f [blocks::spread {-1.0 1.0 -1.0 1.0}]] [format %.4f [blocks::spread {1.0 3.0 1.0 3.0}]] \
        [format %.4f [blocks::spread {-1.0 -3.0 -1.0 -3.0}]]
} {3.4641 5.4641 5.4641}
test spread-one {a spread of one value fails} -body {
    blocks::spread {1.0}
} -returnCodes error -result {a spread of fewer than two values}

# Lock pattern of an ideal pair of sources behind a PFD whose reset leaves both outputs on for reset: a sel-low
# cycle gives up (x + reset) - down reset + fixed, a sel-high cycle up reset - down (TD - x + reset) + fixed.
# Each cycle's charge lands on the capacitance in one step 200 ps after its clock edge, and the edges rise
# 15 ps after their places, as through a buffer.
proc ideal_lock_table {up down reset fixed pattern {capacitance 5e-12}} {
    set td [dict get $pattern td]
    set cycles [dict get $pattern cycles]
    set starts [dict get $pattern starts]
    set times {}
    set reference {}
    set feedback {}
    set vctl {}
    set level 0.3
    set landed 0
    for {set step 0} {$step <= [expr {int([dict get $pattern stop] * 1e12)}]} {incr step} {
        set time [expr {$step * 1e-12}]
        set ref_level 0.0
        set fbk_level 0.0
        foreach cycle $cycles start $starts {
            lassign $cycle select offset
            foreach rise [list [expr {$start + $select * $td + 15e-12}] [expr {$start + $offset + 15e-12}]] name {ref_level fbk_level} {
                if {$time > $rise - 5e-12 && $time < $rise + 150e-12} {
                    set $name [expr {min(0.7, max(0.0, ($time - $rise) / 10e-12 * 0.7 + 0.35))}]
                }
            }
        }
        if {$landed < [llength $cycles] && $time >= [lindex $starts $landed] + 200e-12} {
            lassign [lindex $cycles $landed] select offset
            if {$select} {
                set charge [expr {$up * $reset - $down * ($td - $offset + $reset) + $fixed}]
            } else {
                set charge [expr {$up * ($offset + $reset) - $down * $reset + $fixed}]
            }
            set level [expr {$level + $charge / $capacitance}]
            incr landed
        }
        lappend times $time
        lappend reference $ref_level
        lappend feedback $fbk_level
        lappend vctl $level
    }
    return [dict create time $times v(ref) $reference v(fbk) $feedback v(vctl) $vctl]
}

# Lock error of the ideal pair at a fraction p of sel-high cycles, from (1 - p) Q0(x) + p Q1(x) = 0
proc ideal_lock_error {up down reset fixed td fraction} {
    set offset [expr {($fraction * $down * $td + ($down - $up) * $reset - $fixed) / ((1 - $fraction) * $up + $fraction * $down)}]
    return [expr {$offset - $fraction * $td}]
}

# Lock errors at codes 0, 32 and 63 of the model's relative error e and fixed time f
proc formula_errors {error fixed reset td} {
    set errors {}
    foreach code {0 32 63} {
        set p [expr {$code / 64.0}]
        dict set errors $code [expr {-($error * ($p * (1 - $p) * $td + $reset) + $fixed) / (1 + $error * (1 - $p))}]
    }
    return $errors
}

test lock-pattern-setup {TD on the 2.5 ps grid, windows 100 ps before each clock edge to 150 ps after TD, the run to 5 ps after the last} {
    set pattern [blocks::lock_pattern_setup 79.1e-12]
    list [format %.1f [expr {[dict get $pattern td] * 1e12}]] [lmap start [dict get $pattern windows] {format %.0f [expr {$start * 1e12}]}] \
        [format %.1f [expr {[dict get $pattern window] * 1e12}]] [format %.1f [expr {[dict get $pattern stop] * 1e12}]] \
        [lmap cycle [dict get $pattern cycles] {format "%d %.1f" [lindex $cycle 0] [expr {[lindex $cycle 1] * 1e12}]}]
} {80.0 {50 550 1050 1550} 330.0 1885.0 {{0 40.0} {0 0.0} {1 40.0} {1 80.0}}}
test lock-pattern-setup-none {a TD that rounds to nothing fails} -body {
    blocks::lock_pattern_setup 1e-12
} -returnCodes error -match glob -result {TD of * gives no lock pattern}

set lock_pattern [blocks::lock_pattern_setup 80e-12]
test lock-pattern-strong-up {up 5 % strong with a fixed charge: the ideal pair's lock errors, currents and fixed charge} {
    set lock [blocks::lock_pattern [ideal_lock_table 1.05e-6 1e-6 23e-12 -2e-18 $lock_pattern] $lock_pattern 0.35 {0 32 63} "" 5e-12]
    set result {}
    foreach code {0 32 63} {
        lappend result [close_to [dict get $lock errors $code] [ideal_lock_error 1.05e-6 1e-6 23e-12 -2e-18 80e-12 [expr {$code / 64.0}]] 1e-17]
    }
    # the sel-low charge with the feedback on the clock edge: 0.05 uA over the 23 ps reset less 2 aC
    list {*}$result [close_to [dict get $lock up] 1.05e-6 1e-12] [close_to [dict get $lock down] 1e-6 1e-12] \
        [close_to [dict get $lock fixed] [expr {0.05e-6 * 23e-12 - 2e-18}] 1e-22] [dict get $lock locked]
} {1 1 1 1 1 1 1}
test lock-pattern-strong-down {down 5 % strong holds code 32 late, up strong early} {
    set late [blocks::lock_pattern [ideal_lock_table 1e-6 1.05e-6 23e-12 0 $lock_pattern] $lock_pattern 0.35 {32} "" 5e-12]
    set early [blocks::lock_pattern [ideal_lock_table 1.05e-6 1e-6 23e-12 0 $lock_pattern] $lock_pattern 0.35 {32} "" 5e-12]
    list [expr {[dict get $late errors 32] > 1e-12}] [expr {[dict get $early errors 32] < -1e-12}]
} {1 1}
test lock-pattern-swapped {ref and fbk read the other way round give a wrong-sign pump and fail} -body {
    set table [ideal_lock_table 1e-6 1e-6 23e-12 0 $lock_pattern]
    blocks::lock_pattern [dict replace $table v(ref) [dict get $table v(fbk)] v(fbk) [dict get $table v(ref)]] $lock_pattern 0.35 {32} "" 5e-12
} -returnCodes error -match glob -result {charge falls as the feedback lags*}
test lock-pattern-no-lock {a pump whose up current is drawn out reads its currents with no lock point, one whose down current is fails} {
    set lock [blocks::lock_pattern [ideal_lock_table -0.2e-6 1e-6 23e-12 0 $lock_pattern] $lock_pattern 0.35 {0 32 63} "" 5e-12]
    list [dict get $lock locked] [dict size [dict get $lock errors]] [close_to [dict get $lock up] -0.2e-6 1e-12] \
        [close_to [dict get $lock down] 1e-6 1e-12] \
        [catch {blocks::lock_pattern [ideal_lock_table 1e-6 -0.2e-6 23e-12 0 $lock_pattern] $lock_pattern 0.35 {0 32 63} "" 5e-12} message] \
        [string match {charge falls as the feedback lags with sel high*} $message]
} {0 0 1 1 1 1}
test lock-pattern-missing {a table without vctl, or a pattern without its windows, fails} {
    set table [ideal_lock_table 1e-6 1e-6 23e-12 0 $lock_pattern]
    list [catch {blocks::lock_pattern [dict remove $table v(vctl)] $lock_pattern 0.35 {32} "" 5e-12} message] $message \
        [catch {blocks::lock_pattern $table [dict remove $lock_pattern windows] 0.35 {32} "" 5e-12} message] $message
} {1 {no column v(vctl) in the table} 1 {the lock pattern has no windows}}
test lock-pattern-short {a run that ends before the last window fails} -body {
    blocks::lock_pattern [ideal_lock_table 1e-6 1e-6 23e-12 0 [dict replace $lock_pattern stop 1.6e-9]] $lock_pattern 0.35 {32} "" 5e-12
} -returnCodes error -match glob -result {*lies outside the run*}

test lock-parts-known {the relative error and the fixed part of the model's formula, for errors of either sign and twice the size} {
    lmap error {0.05 -0.05 0.1 0.3} {
        lassign [blocks::lock_error_parts [formula_errors $error 1e-12 23e-12 80e-12] 80e-12] found fixed
        list [format %.6f $found] [close_to $fixed [expr {-($error * 23e-12 + 1e-12) / (1 + $error)}] 1e-20]
    }
} {{0.050000 1} {-0.050000 1} {0.100000 1} {0.300000 1}}
test lock-parts-pattern {the ideal pair's lock pattern gives its up/down ratio less one} {
    set errors [dict get [blocks::lock_pattern [ideal_lock_table 1.05e-6 1e-6 23e-12 -2e-18 $lock_pattern] $lock_pattern 0.35 {0 32 63} "" 5e-12] errors]
    format %.5f [lindex [blocks::lock_error_parts $errors 80e-12] 0]
} 0.05000
test lock-parts-gain {a lock error straight in the code leaves the error as it is, and a shift moves the fixed part alone} {
    set errors [formula_errors 0.05 1e-12 23e-12 80e-12]
    set straight [dict map {code value} $errors {expr {$value + 2e-12 * $code / 64.0}}]
    set shifted [dict map {code value} $errors {expr {$value + 0.5e-12}}]
    lassign [blocks::lock_error_parts $errors 80e-12] error fixed
    lassign [blocks::lock_error_parts $straight 80e-12] straight_error straight_fixed
    lassign [blocks::lock_error_parts $shifted 80e-12] shifted_error shifted_fixed
    list [close_to $straight_error $error 1e-12] [close_to $straight_fixed $fixed 1e-24] \
        [close_to $shifted_error $error 2e-3] [close_to [expr {$shifted_fixed - $fixed}] 0.5e-12 1e-24]
} {1 1 1 1}
test lock-parts-codes {errors given for codes 0 and 32 the other way round give an error of the other sign} {
    set errors [formula_errors 0.05 1e-12 23e-12 80e-12]
    set swapped [dict replace $errors 0 [dict get $errors 32] 32 [dict get $errors 0]]
    expr {[lindex [blocks::lock_error_parts $swapped 80e-12] 0] < -0.02}
} 1
test lock-parts-bad {a missing code, a word, a TD of zero and a bow that no error gives fail} {
    set errors [formula_errors 0.05 1e-12 23e-12 80e-12]
    list [catch {blocks::lock_error_parts [dict remove $errors 32] 80e-12} message] $message \
        [catch {blocks::lock_error_parts [dict replace $errors 63 nan] 80e-12} message] $message \
        [catch {blocks::lock_error_parts $errors 0} message] $message \
        [catch {blocks::lock_error_parts [dict replace $errors 32 -200e-12] 80e-12} message] [string match {no up/down error gives a bow of*} $message]
} {1 {no lock error at code 32} 1 {the lock error at code 63 is 'nan'} 1 {'0' is not a TD} 1 1}
test worst-spread {the worst |mean| + 3 sigma over the points, found at whichever point it is} {
    set first [blocks::worst_spread [dict create low {0.0 0.0 0.0} high {0.0 0.05 0.0}]]
    set second [blocks::worst_spread [dict create low {0.0 -0.05 0.0} high {0.0 0.0 0.0}]]
    list [format "%.4f %s" {*}$first] [format "%.4f %s" {*}$second] [catch {blocks::worst_spread {}}] [catch {blocks::worst_spread {low {0.1}}}]
} {{0.1033 high} {0.1033 low} 1 1}
# bias start-up: enable at 1 ns, current 1 - exp(-t / 20 ns), 90 % at 20 ln 10 = 46.05 ns
test startup-known {from enable to 90 % of the final current} {
    set times {}
    set enable {}
    set current {}
    for {set k 0} {$k <= 3000} {incr k} {
        set time [expr {$k * 0.1e-9}]
        lappend times $time
        lappend enable [expr {0.7 * min(1.0, max(0.0, ($time - 0.9e-9) / 0.2e-9))}]
        lappend current [expr {$time < 1e-9 ? 0.0 : 1e-6 * (1 - exp(-($time - 1e-9) / 20e-9))}]
    }
    format %.2f [expr {[blocks::startup_time $times $enable $current 0.35] * 1e9}]
} 46.05
test startup-unsettled {a current still rising at the end fails} -body {
    set times {}
    set enable {}
    set current {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 0.1e-9}]
        lappend enable [expr {$k < 10 ? 0.0 : 0.7}]
        lappend current [expr {$k * 1e-9}]
    }
    blocks::startup_time $times $enable $current 0.35
} -returnCodes error -match glob -result {*has not settled*}

# first reference edge after select changes: clock every 400 ps, ref 40 ps behind with select low and
# 120 ps with it high, the first edge after select rises 3 ps late and after it falls 2 ps early
test first-edge-shifts {shift of the first edge against the steady delay of its state, with its sign} {
    set clocks {}
    set refs {}
    for {set k 0} {$k < 24} {incr k} {
        set clock [expr {$k * 400e-12}]
        lappend clocks $clock
        set state [expr {($k / 6) % 2}]
        set first [expr {$k % 6 == 0 && $k > 0}]
        set delay [expr {$state ? 120e-12 : 40e-12}]
        if {$first} {set delay [expr {$delay + ($state ? 3e-12 : -2e-12)}]}
        lappend refs [expr {$clock + $delay}]
    }
    set changes {{2.2e-9 rise} {4.6e-9 fall} {7.0e-9 rise}}
    set shifts [blocks::first_edge_shifts $clocks $refs $changes 1e-9]
    list [format %.3g [dict get $shifts rise]] [format %.3g [dict get $shifts fall]]
} {3e-12 -2e-12}
test first-edge-one-way {a select that only rises fails} -body {
    blocks::first_edge_shifts {0 4e-10 8e-10 1.2e-9 1.6e-9 2e-9} {4e-11 4.4e-10 8.4e-10 1.32e-9 1.72e-9 2.12e-9} {{1.0e-9 rise}} 0
} -returnCodes error -match glob -result {no select change that falls*}
test reset-delay-pairs {the PFD's reset delay is the shorter pulse of each pair, whichever input carries it} {
    set up_rises {1e-9 1.5e-9}
    set up_falls {1.04e-9 1.522e-9}
    set dn_rises {1.018e-9 1.482e-9}
    set dn_falls {1.04e-9 1.522e-9}
    list [format %.3g [measure::mean [measure::shorter_pulses $up_rises $up_falls $dn_rises $dn_falls 500e-12]]] \
        [format %.3g [measure::mean [measure::shorter_pulses $dn_rises $dn_falls $up_rises $up_falls 500e-12]]]
} {2.2e-11 2.2e-11}

# strobe duty: high 40 % of a 625 ps period with 10 ps edges, 250 ps behind the clock
test duty-known {40 % over the last period, and 60 % from the complement} {
    lassign [segments [clock_corners 25e-12 625e-12 300e-12 6] 3.8e-9] times clock
    lassign [segments [clock_corners 275e-12 625e-12 250e-12 6] 3.8e-9] - strobe
    set complement [lmap value $strobe {expr {0.7 - $value}}]
    list [format %.2f [blocks::settled_duty $times $clock $strobe 0.35 4]] \
        [format %.2f [blocks::settled_duty $times $clock $complement 0.35 4]]
} {40.00 60.00}
test duty-unsettled {a duty that moves by a point between the last two periods fails} -body {
    set corners {{0 0}}
    foreach rise {275e-12 900e-12 1525e-12 2150e-12 2775e-12 3400e-12} high {250e-12 250e-12 250e-12 250e-12 256e-12 250e-12} {
        lappend corners [list [expr {$rise - 5e-12}] 0] [list [expr {$rise + 5e-12}] 0.7] \
            [list [expr {$rise + $high - 5e-12}] 0.7] [list [expr {$rise + $high + 5e-12}] 0]
    }
    lassign [segments [clock_corners 25e-12 625e-12 300e-12 6] 3.8e-9] times clock
    lassign [segments $corners 3.8e-9] - strobe
    blocks::settled_duty $times $clock $strobe 0.35 4
} -returnCodes error -match glob -result {the duty moves by 0.96 points*}
test duty-stopped {a strobe that stays high fails} -body {
    lassign [segments [clock_corners 25e-12 625e-12 300e-12 6] 3.8e-9] times clock
    lassign [segments [step_corners {0.3e-9}] 3.8e-9] - strobe
    blocks::settled_duty $times $clock $strobe 0.35 4
} -returnCodes error -result {the strobe rises 1 times, not 4}

# supply sensitivity: 10 ps shorter with the supply 10 mV up is -0.5 ps/mV
test supply-slope {the delay with the supply up less that with it down, over the step, with its sign} {
    list [format %.3g [blocks::supply_slope {high 600e-12 low 610e-12} 0.01]] \
        [format %.3g [blocks::supply_slope {low 600e-12 high 610e-12} 0.01]]
} {-5e-10 5e-10}
test supply-missing {a missing side fails} -body {
    blocks::supply_slope {high 600e-12} 0.01
} -returnCodes error -result {no delay with the supply low}

# line and seed decks
test input-load {the devices a port drives and the ones they drive, with their wire loads} {
    write_file $netlist ".subckt selector vdd vss clk strobe fbk\nNa bar strobe vss vss nmos_rvt nfin=3 l=20n\nNb mux bar vss vss nmos_rvt nfin=2 l=20n\nNc fbk mux vss vss nmos_rvt nfin=1 l=20n\nC1 bar vss {cwire}\nC2 fbk vss {cwire}\n.ends\n"
    set text [blocks::input_load $netlist selector strobe load]
    list [regexp -all -line {^N} $text] [regexp {C1 bar} $text] [regexp {C2} $text] [regexp {Nc} $text]
} {2 1 0 0}
test input-load-none {a port that drives no gate fails} -body {
    write_file $netlist ".subckt selector vdd vss clk strobe\nNa bar clk vss vss nmos_rvt nfin=3 l=20n\n.ends\n"
    blocks::input_load $netlist selector strobe load
} -returnCodes error -match glob -result {no device of selector*}
test line-path {a copy of line and buffer has nets of its own, its own supply and clock, and a bias port joins the bias} {
    write_file $netlist ".subckt vcdl vdd vss in vctl nbias band1 band0 out\n.ends\n.subckt buffer vdd vss in out\n.ends\n"
    set text [blocks::line_path $netlist b2_1 vdd_b2_1 0.4 2]
    list [regexp -line {^Xvcdl_b2_1 vdd_b2_1 0 clk_b2_1 vctl_b2_1 nbias band1_b2_1 band0_b2_1 line_b2_1 vcdl$} $text] \
        [regexp -line {^Xbuffer_b2_1 vdd_b2_1 0 line_b2_1 strobe_b2_1 buffer$} $text] \
        [regexp -line {^Xclock_b2_1 clock_pad_b2_1 clk_b2_1 vdd_bench 0 bench_buffer$} $text] \
        [regexp -line {^Vband1_b2_1 band1_b2_1 0 \{vdd\}$} $text] [regexp -line {^Vband0_b2_1 band0_b2_1 0 0$} $text] \
        [regexp -line {^Vctl_b2_1 vctl_b2_1 0 0.4$} $text]
} {1 1 1 1 1 1}
set lock_netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt pump vdd vss up upb dn dnb enable band1 band0 trim3 trim2 trim1 trim0 nbias vhigh vctl above below\n.ends\n.subckt pfd vdd vss ref fbk clkd reset up upb dn dnb\n.ends\n"
# Times at which a PWL source's text has fallen from vdd to 0
proc pwl_falls {text name} {
    if {![regexp -line "^V${name}_source ${name}_source 0 pwl\\((.*)\\)\$" $text -> points]} {error "no PWL source for $name"}
    set falls {}
    set previous ""
    foreach {time level} $points {
        if {$previous eq "vdd" && $level eq "0"} {lappend falls [format %.1f [expr {$time * 1e12}]]}
        set previous $level
    }
    return $falls
}
test seed-deck {a seed deck sets its seed before the corner, holds the switches as in reset and the band and trim, and sweeps through the ends of the range} {
    write_file $netlist $lock_netlist
    set deck [blocks::seed_deck header.spice $netlist [dict create vdd 0.7 seed 4 band 2 trim 5 \
        windows {above {0.476 0.524 0.002} below {0.226 0.274 0.002}}]]
    set text [dict get $deck text]
    list [expr {[string first ".option seed=4" $text] < [string first ".include \"header.spice\"" $text]}] \
        [expr {[string first "\nXbias " $text] < [string first "\nXpump " $text]}] [regexp {\nXpfd } $text] \
        [regexp -line {^Vup_source up_source 0 0$} $text] [regexp -line {^Vupb_source upb_source 0 \{vdd\}$} $text] \
        [regexp -line {^Vband1 band1 0 \{vdd\}\nVband0 band0 0 0\nVtrim3 trim3 0 0\nVtrim2 trim2 0 \{vdd\}\nVtrim1 trim1 0 0\nVtrim0 trim0 0 \{vdd\}$} $text] \
        [regexp -line {^dc Vsweep 0 59 1$} $text] [regexp -line {^Bramp ramp 0 V=pwl\(v\(sweep\), 0, 0.226, 1, 0.228, } $text] \
        [regexp {, 12, 0.25, } $text] [regexp {, 47, 0.5, } $text] [dict get $deck middles] \
        [regexp -line {^wrdata sweep.txt v\(vctl\) v\(below\) v\(vlow\) v\(above\) v\(vhigh\)$} $text] \
        [regexp -line {^write sweep.raw$} $text] [regexp {gminsteps|\ntran |\nop\n} $text] \
        [regexp {\.control\nset wr_singlescale\nset wr_vecnames\noptran 1 1 1 0 10u 0\ndc Vsweep } $text]
} {1 1 0 1 1 1 1 1 1 1 {12 47} 1 1 0 1}
test seed-deck-reverse {a seed deck swept from the top down keeps the middles' indices} {
    write_file $netlist $lock_netlist
    set deck [blocks::seed_deck header.spice $netlist [dict create vdd 0.7 seed 4 band 0 trim 0 \
        windows {above {0.476 0.524 0.002} below {0.226 0.274 0.002}} direction reverse]]
    list [regexp -line {^dc Vsweep 59 0 -1$} [dict get $deck text]] [dict get $deck middles]
} {1 {12 47}}
test pattern-points-deck {the operating points without offsets hold the pattern's circuit at its start, one a control point} {
    write_file $netlist $lock_netlist
    set text [blocks::pattern_points_deck header.spice $netlist [dict create band 0 trim 0 points {0.25 0.5}]]
    list [regexp {option seed} $text] [regexp -line {^Xpfd vdd_dll 0 ref fbk clkd reset up upb dn dnb pfd$} $text] \
        [regexp -line {^Vref_source ref_source 0 0$} $text] [regexp -line {^Vreset_source reset_source 0 \{vdd\}$} $text] \
        [regexp -line {^Vhold_control hold_control 0 1$} $text] [regexp -line {^Shold hold vctl hold_control 0 hold_switch$} $text] \
        [regexp {alter Vhold dc=0.25\nop\nprint all > operating_point_0.txt\nalter Vhold dc=0.5\nop\nprint all > operating_point_1.txt\n} $text]
} {0 1 1 1 1 1 1}
test pattern-nodesets {the seed's own values where its sweep holds the node, those without offsets elsewhere, and only the pattern's nodes} {
    set merged [blocks::pattern_nodesets {vctl 0.25 xpump.dump 0.2501 xpfd.clear 0.7} {vctl 0.25 xpump.dump 0.2493 up_source 0 sweep 12}]
    list [dict get $merged xpump.dump] [dict get $merged xpfd.clear] [dict exists $merged up_source] [dict exists $merged sweep] \
        [catch {blocks::pattern_nodesets {} {vctl 0.25}}] [catch {blocks::pattern_nodesets {xpfd.clear 0.7} {vctl 0.25}}]
} {0.2493 0.7 0 0 1 1}
test pattern-deck {a pattern deck has the circuit of the operating points with the pattern's edges, every input falling at one time a cycle} {
    write_file $netlist $lock_netlist
    set seed_text [blocks::pattern_points_deck header.spice $netlist [dict create band 0 trim 0 points {0.25 0.5}]]
    set text [blocks::pattern_deck header.spice $netlist [dict create seed 4 vctl 0.25 band 2 trim 5 pattern $lock_pattern \
        charge_tolerance 5e-18 largest 10e-12 nodeset ".nodeset v(xpump.dump)=0.251\n"]]
    set shared [lsearch -all -inline -regexp [split $text \n] {^(X|R|Shold|Cwire|Csync)}]
    set falls [lmap name {ref fbk clkd} {pwl_falls $text $name}]
    list [expr {[string first ".option seed=4" $text] < [string first ".include \"header.spice\"" $text]}] \
        [expr {[llength $shared] > 10}] [llength [lmap line $shared {expr {[string first "\n$line\n" "\n$seed_text\n"] >= 0 ? [continue] : $line}}]] \
        [lindex $falls 0] [expr {[lindex $falls 0] eq [lrange [lindex $falls 1] 0 end] && [lindex $falls 0] eq [lrange [lindex $falls 2] end-3 end]}] \
        [regexp -line {^Vref_source ref_source 0 pwl\(0 0 1.5e-10 0 1.7e-10 vdd } $text] \
        [regexp -line {^Vfbk_source fbk_source 0 pwl\(0 0 1.9e-10 0 2.1e-10 vdd } $text] \
        [regexp -line {^Vclkd_source clkd_source 0 pwl\(0 0 8e-11 0 1e-10 vdd 1.6e-10 vdd 1.8e-10 0 2.3e-10 0 } $text] \
        [regexp -line {^Vreset_source reset_source 0 pwl\(0 \{vdd\} 10e-12 \{vdd\} 3e-11 0\)$} $text] \
        [regexp -line {^Vhold_control hold_control 0 pwl\(0 1 2e-11 1 2.1e-11 0\)$} $text] [regexp -line {^Vhold hold 0 0.25$} $text] \
        [regexp -line {^Vband1 band1 0 \{vdd\}\nVband0 band0 0 0\nVtrim3 trim3 0 0\nVtrim2 trim2 0 \{vdd\}\nVtrim1 trim1 0 0\nVtrim0 trim0 0 \{vdd\}$} $text] \
        [regexp -line {^\.nodeset v\(xpump.dump\)=0.251$} $text] [regexp -line {^\.option rshunt=1e9 chgtol=5e-18$} $text] \
        [regexp -line {^tran 2.5e-12 1.885e-09 0 10e-12$} $text] [regexp -line {^wrdata pattern.txt v\(ref\) v\(fbk\) v\(vctl\)$} $text]
} {1 1 0 {485.0 985.0 1485.0 1985.0} 1 1 1 1 1 1 1 1 1 1 1 1}
test pattern-deck-apart {with falls apart each input falls half a period after it rises, and a method goes on the options line} {
    write_file $netlist $lock_netlist
    set text [blocks::pattern_deck header.spice $netlist [dict create seed 4 vctl 0.25 band 0 trim 0 \
        pattern [dict replace $lock_pattern falls apart] charge_tolerance 5e-18 largest 10e-12 method gear]]
    list [pwl_falls $text ref] [pwl_falls $text fbk] [lrange [pwl_falls $text clkd] 1 end] \
        [regexp -line {^\.option rshunt=1e9 chgtol=5e-18 method=gear$} $text]
} {{420.0 920.0 1500.0 2000.0} {460.0 920.0 1460.0 2000.0} {500.0 1000.0 1500.0 2000.0} 1}
test pattern-deck-nominal {a pattern deck without a seed sets none and says so} {
    write_file $netlist $lock_netlist
    set text [blocks::pattern_deck header.spice $netlist [dict create seed "" vctl 0.5 band 0 trim 0 pattern $lock_pattern \
        charge_tolerance 5e-18 largest 10e-12]]
    list [regexp {option seed} $text] [regexp -line {^\* .*, without offsets$} $text] [regexp {nodeset} $text]
} {0 1 0}
test pattern-deck-missing {a pattern without its windows fails} -body {
    write_file $netlist $lock_netlist
    blocks::pattern_deck header.spice $netlist [dict create seed 1 vctl 0.5 band 0 trim 0 pattern [dict remove $lock_pattern windows] \
        charge_tolerance 5e-18 largest 10e-12]
} -returnCodes error -result {the lock pattern has no windows}
test sweep-values {two windows joined by steps of at most the largest, each window's points on its own grid} {
    set values [blocks::sweep_values {0.226 0.274 0.002} {0.476 0.524 0.002} 0.02]
    set steps [lmap a [lrange $values 0 end-1] b [lrange $values 1 end] {expr {$b - $a}}]
    list [llength $values] [lindex $values 0] [lindex $values 24] [lindex $values 25] [lindex $values 35] [lindex $values end] \
        [expr {[tcl::mathfunc::max {*}$steps] <= 0.02 + 1e-12}] [expr {[tcl::mathfunc::min {*}$steps] > 0}]
} {60 0.226 0.274 0.292364 0.476 0.524 1 1}
test sweep-values-overlap {windows that overlap fail} -body {
    blocks::sweep_values {0.226 0.274 0.002} {0.25 0.3 0.002} 0.02
} -returnCodes error -result {the windows overlap}
test line-deck-bias {a bias net that the line takes is held at the bias's level, and a line without one holds none} {
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt vcdl vdd vss in vctl band1 band0 out\n.ends\n.subckt buffer vdd vss in out\n.ends\n.subckt selector vdd vss clk strobe\nNa bar strobe vss vss nmos_rvt nfin=3 l=20n\nNc clock_bar clk vss vss nmos_rvt nfin=2 l=20n\n.ends\n.subckt divider vdd vss clk out\nNd divided clk vss vss nmos_rvt nfin=4 l=20n\n.ends\n"
    set setup [dict create period 5e-10 vdd 0.7 step 2.5e-12 stop 2e-9 points {{b0_0 0.5 0 0.7} {s 0.4 1 0.71}} bias_levels {nbias 0.3347}]
    set without [blocks::line_deck header.spice $netlist $setup]
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt vcdl vdd vss in vctl nbias band1 band0 out\n.ends\n.subckt buffer vdd vss in out\n.ends\n.subckt selector vdd vss clk strobe\nNa bar strobe vss vss nmos_rvt nfin=3 l=20n\nNc clock_bar clk vss vss nmos_rvt nfin=2 l=20n\n.ends\n.subckt divider vdd vss clk out\nNd divided clk vss vss nmos_rvt nfin=4 l=20n\n.ends\n"
    set with [blocks::line_deck header.spice $netlist $setup]
    list [regexp -line {^Vnbias } $without] [regexp -line {^Xbias } $with] [regexp -line {^Vnbias nbias 0 0.3347$} $with] \
        [regexp -line {^Vvdd_s vdd_s 0 0.71$} $with] [regexp -line {^Xbuffer_b0_0 vdd_dll 0 } $with] \
        [regexp {wrdata line.txt v\(clk_b0_0\) v\(strobe_b0_0\) v\(clk_s\) v\(strobe_s\)} $with] [regexp -line {^\.option rshunt=1e9 klu$} $with] \
        [regexp -line {^Xclock_selector_s vdd_dll 0 clk_s selector_clock_input$} $with] \
        [regexp -line {^Xclock_divider_b0_0 vdd_dll 0 clk_b0_0 divider_clock_input$} $with] \
        [regexp -all -line {^\.subckt (selector_clock_input|divider_clock_input) vdd vss clk$} $with] \
        [regexp -line {^Nc clock_bar clk vss vss } $with] [regexp -line {^Nd divided clk vss vss } $with]
} {0 0 1 1 1 1 1 1 1 2 1 1}
test line-deck-solver {the line deck takes KLU with or without source stepping alone, and Sparse where asked} {
    set setup [dict create period 5e-10 vdd 0.7 step 2.5e-12 stop 2e-9 points {{p 0.5 0 0.7}} bias_levels {nbias 0.3347}]
    lmap change {{} {stepping source} {solver sparse}} {
        lindex [regexp -inline -line {^\.option .*$} [blocks::line_deck header.spice $netlist [dict merge $setup $change]]] 0
    }
} {{.option rshunt=1e9 klu} {.option rshunt=1e9 klu gminsteps=0} {.option rshunt=1e9}}
test line-decks {a line run tries source stepping alone with KLU, then with Sparse, then gmin stepping first with each} {
    set setup [dict create period 5e-10 vdd 0.7 step 2.5e-12 stop 2e-9 points {{p 0.5 0 0.7}} bias_levels {nbias 0.3347}]
    lmap deck [blocks::line_decks header.spice $netlist $setup] {lindex [regexp -inline -line {^\.option .*$} $deck] 0}
} {{.option rshunt=1e9 klu gminsteps=0} {.option rshunt=1e9 gminsteps=0} {.option rshunt=1e9 klu} {.option rshunt=1e9}}
test line-deck-last-resort {a line deck by source stepping alone leaves out the transient operating point, and one with gmin stepping keeps it} {
    set setup [dict create period 5e-10 vdd 0.7 step 2.5e-12 stop 2e-9 points {{p 0.5 0 0.7}} bias_levels {nbias 0.3347}]
    list [regexp -line {^optran 1 0 1 0 10u 0$} [blocks::line_deck header.spice $netlist [dict merge $setup {stepping source}]]] \
        [regexp {optran} [blocks::line_deck header.spice $netlist $setup]]
} {1 0}
test line-deck-bias-missing {a bias net that the line takes with no level fails} -body {
    write_file $netlist ".subckt bias vdd vss enable nbias pbias\n.ends\n.subckt vcdl vdd vss in vctl nbias pbias band1 band0 out\n.ends\n.subckt buffer vdd vss in out\n.ends\n.subckt selector vdd vss clk strobe\nNa bar strobe vss vss nmos_rvt nfin=3 l=20n\nNc clock_bar clk vss vss nmos_rvt nfin=2 l=20n\n.ends\n.subckt divider vdd vss clk out\nNd divided clk vss vss nmos_rvt nfin=4 l=20n\n.ends\n"
    blocks::line_deck header.spice $netlist [dict create period 5e-10 vdd 0.7 step 2.5e-12 stop 2e-9 points {{p 0.5 0 0.7}} bias_levels {nbias 0.3347}]
} -returnCodes error -result {the line or the buffer takes pbias, whose level the bias did not give}
test pump-settings {band 0 at every trim and the other bands at trim 9, as {band trim} pairs in deck order} {
    set pairs [blocks::setting_pairs [blocks::pump_settings]]
    list [dict keys [blocks::pump_settings]] [llength $pairs] [lindex $pairs 0] [lindex $pairs 15] [lrange $pairs 16 end]
} {{pump_trims pump_bands} 19 {0 0} {0 15} {{1 9} {2 9} {3 9}}}
test setting-pairs-missing {a deck without its trims fails} -body {
    blocks::setting_pairs {pump_bands {bands {1 2}}}
} -returnCodes error -match glob -result {*trims*}
test pump-copies-deck-bands {a copies deck without band 0 or trim 0 still gives its first copy the bias's own nets} {
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vhigh vctl above below\n.ends\n"
    set text [blocks::pump_copies_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.5} bands {1 2 3} trims 9 stepping source]]
    list [regexp -all -line {^Xbias vdd_dll 0 bias_enable nbias vhigh bias$} $text] \
        [regexp -line {^Xpump_settled_1_9 vdd_dll 0 \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ nbias vhigh } $text] \
        [regexp -all -line {^Xbias_} $text] [regexp -all -line {^echo bias } $text]
} {1 1 8 0}
test pump-copies-deck {every band, trim and state is a copy with a bias of its own, and up and dn copies take the settled pgate} {
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vhigh vctl above below\n.ends\n"
    set text [blocks::pump_copies_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.3 0.35 0.4 0.45 0.5} standby 1 stepping source]]
    list [regexp -all -line {^Xpump_} $text] [regexp -all -line {^Xbias} $text] \
        [regexp -line {^Xbias vdd_dll 0 bias_enable nbias vhigh bias$} $text] \
        [regexp -line {^Xpump_settled_0_0 vdd_dll 0 up_settled upb_settled dn_settled dnb_settled pump_enable_1 preset_0 band1_0 band0_0 trim3_0 trim2_0 trim1_0 trim0_0 search_0 nbias vhigh vctl_settled_0_0 above_settled_0_0 below_settled_0_0 pump$} $text] \
        [regexp -line {^Xpump_up_2_3 vdd_dll 0 up_up upb_up dn_up dnb_up pump_enable_1 preset_0 band1_1 band0_0 trim3_0 trim2_0 trim1_1 trim0_1 search_0 nbias_up_2_3 vhigh_up_2_3 } $text] \
        [regexp -line {^Xpump_up_2_13 vdd_dll 0 up_up upb_up dn_up dnb_up pump_enable_1 preset_0 band1_1 band0_0 trim3_1 trim2_1 trim1_0 trim0_1 search_0 nbias_up_2_13 vhigh_up_2_13 } $text] \
        [regexp -line {^Xbias_up_2_3 vdd_dll 0 bias_enable nbias_up_2_3 vhigh_up_2_3 bias$} $text] \
        [regexp -line {^Epgate_down_1_12 pgate_hold_down_1_12 0 xpump_settled_1_12.pgate 0 1$} $text] \
        [regexp -line {^Rpgate_down_1_12 pgate_hold_down_1_12 xpump_down_1_12.pgate 1$} $text] [regexp -line {^Epgate_settled} $text] \
        [regexp -line {^Vhold_up_2_3 vctl_up_2_3 vsweep 0$} $text] [regexp -line {^Bhold_preset_high hold_preset_high 0 V=v\(vfast\)\+0.01$} $text] \
        [regexp -line {^Xpump_standby vdd_dll 0 up_settled upb_settled dn_settled dnb_settled pump_enable_0 preset_0 band1_0 band0_0 trim3_1 trim2_0 trim1_0 trim0_1 } $text] \
        [regexp -line {^\.option rshunt=1e9 klu gminsteps=0$} $text] [regexp -line {^dc Vsweep 0.25 0.5 0.01$} $text] \
        [regexp -all -line {^echo (settled|up|down) } $text] [regexp -all -line {^echo standby } $text] [regexp -all -line {^echo preset } $text] \
        [regexp -line {^let value_current = i\(vhold_down_3_1\)\[25\]$} $text] [regexp -line {^let value_current = i\(vhold_down_3_15\)\[25\]$} $text] \
        [regexp -line {^  echo no operating point$} $text]
} {195 195 1 1 1 1 1 1 1 0 1 1 1 1 1 1152 6 2 1 1 1}
test pump-copies-gmin {with ngspice's own stepping the deck leaves gmin stepping on} {
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vhigh vctl above below\n.ends\n"
    set text [blocks::pump_copies_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.5} stepping default]]
    list [regexp -line {^\.option rshunt=1e9 klu$} $text] [regexp -all -line {^Xpump_} $text] [regexp -line {^dc Vsweep 0.25 0.5 0.05$} $text]
} {1 192 1}
test pump-copies-band {a deck of one band holds that band's copies alone, with the first copy on the shared bias, and prints no bias levels} {
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vhigh vctl above below\n.ends\n"
    set text [blocks::pump_copies_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.5} standby 0 stepping source bands 2]]
    list [regexp -all -line {^Xpump_} $text] [regexp -all -line {^Xpump_\S+_2_} $text] \
        [regexp -line {^Xbias vdd_dll 0 bias_enable nbias vhigh bias$} $text] [regexp -line {^Xpump_settled_2_0 .* nbias vhigh vctl_settled_2_0 } $text] \
        [regexp -all -line {^echo bias } $text] [regexp -all -line {^echo (settled|up|down) 2 } $text] [regexp -all -line {^echo (settled|up|down) [013] } $text]
} {48 48 1 1 0 96 0}
test pump-deck-band {the deck of one pump for one band sweeps that band's trims alone and prints no bias levels} {
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vhigh vctl above below\n.ends\n"
    set one [blocks::pump_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.5} bands 3]]
    set all [blocks::pump_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.5}]]
    list [regexp -all -line {^echo bias } $one] [regexp -all -line {^alter Vband1 dc=0.7$} $one] [regexp -all -line {^alter Vband0 dc=0.7$} $one] \
        [regexp -all -line {^alter Vtrim3 dc=0.7$} $one] [regexp -all {echo settled 3 15 } $one] [regexp -all -line {^echo bias } $all] \
        [regexp -all {echo settled [0-3] [0-9]+ } $all]
} {0 16 16 8 2 6 128}
test pump-deck-settled-down {the deck of one pump sweeps the settled state from the top down and reads each point at its own index} {
    write_file $netlist ".subckt bias vdd vss enable nbias vhigh\n.ends\n.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vhigh vctl above below\n.ends\n"
    set text [blocks::pump_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.3 0.35} bands 0 trims 4]]
    list [regexp -all -line {^dc Vhold 0.35 0.25 -0.01$} $text] [regexp -all -line {^dc Vhold 0.25 0.35 0.01$} $text] \
        [regexp {let value = v\(vctl\)\[10\]\nlet value_current = current\[10\]\nlet value_offset = offset\[10\]\nlet value_gate = gate\[10\]\nalter Vsettled0 } $text] \
        [regexp {let value = v\(vctl\)\[0\]\nlet value_current = current\[0\]\nlet value_offset = offset\[0\]\nlet value_gate = gate\[0\]\nalter Vsettled2 } $text] \
        [regexp {alter Rpgate=1\n[^\n]*\n[^\n]*\ndc Vhold 0.25 0.35 0.01\nlet current = i\(vhold\)\nlet value = v\(vctl\)\[0\]\nlet value_current = current\[0\]\necho up 0 4 } $text] \
        [regexp -line {^reset$} $text]
} {1 2 1 1 1 0}
test pump-deck-restart {with restart each setting of the deck of one pump starts from a reset and sweeps from the bottom up} {
    set text [blocks::pump_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.3 0.35} bands 0 trims {4 5} standby 1 restart 1]]
    set plain [blocks::pump_deck header.spice $netlist [dict create vdd 0.7 voltages {0.25 0.3 0.35} bands 0 trims {4 5} standby 1]]
    list [regexp -all -line {^reset$} $text] [regexp -all -line {^dc Vhold 0.35 0.25 -0.01$} $text] [regexp -all -line {^dc Vhold 0.25 0.35 0.01$} $text] \
        [regexp {let value = v\(vctl\)\[0\]\nlet value_current = current\[0\]\nlet value_offset} $text] \
        [regexp {let value = v\(vctl\)\[0\]\nlet value_current = i\(vhold\)\[0\]\necho standby} $text] \
        [regexp -all -line {^dc Vhold 0.35 0.25 -0.01$} $plain] [regexp {let value = v\(vctl\)\[10\]\nlet value_current = i\(vhold\)\[10\]\necho standby} $plain]
} {2 0 7 1 1 3 1}
test pump-deck-stepping {the deck of one pump asks for source stepping alone only where wanted} {
    set setup [dict create vdd 0.7 voltages {0.25 0.3} bands 0 trims 4]
    list [regexp -line {^\.option rshunt=1e9 gminsteps=0$} [blocks::pump_deck header.spice $netlist [dict replace $setup stepping source]]] \
        [regexp -line {^\.option rshunt=1e9$} [blocks::pump_deck header.spice $netlist $setup]]
} {1 1}
test timing-deck-strobe {the timing deck drives strobe from a delayed copy of the bench clock, with no line or buffer} {
    write_file $netlist ".subckt bias vdd vss enable nbias\n.ends\n.subckt divider vdd vss clk clk4\n.ends\n.subckt selector vdd vss clk sel strobe ref fbk clkd early\n.ends\n.subckt pfd vdd vss ref fbk clkd reset up upb dn dnb\n.ends\n.subckt pump vdd vss up upb dn dnb enable preset band1 band0 trim1 trim0 search nbias vctl above below\n.ends\n.subckt stage vdd vss in out\nNp out in vdd vdd pmos_lvt nfin=8 l=20n\nNn out in mid vss nmos_slvt nfin=6 l=20n\n.ends\n.subckt vcdl vdd vss in vctl nbias band1 band0 out\nX1 vdd vss in y1 stage\nX2 vdd vss y1 out stage\n.ends\n.subckt buffer vdd vss in out\n.ends\n"
    set text [blocks::timing_deck header.spice $netlist [dict create step 2.5e-12 release 1e-9 band 0 vctl 0.4 strobe_delay 380e-12 \
        select_delay 171.37p runs {{window 4.16667e-10 8e-12 5e-9} {td 5e-10 0 2.5e-9}}]]
    list [regexp -line {^Xvcdl } $text] [regexp -line {^Xbuffer } $text] \
        [regexp -line {^Vstrobe_source strobe_source 0 pulse\(0 \{vdd\} 380e-12 20p 20p \{period/2-20p\} \{period\}\)$} $text] \
        [regexp -line {^Xstrobe_buffer strobe_source strobe vdd_bench 0 bench_buffer$} $text] [regexp -line {^Xselector vdd_dll 0 clk sel strobe ref fbk clkd early selector$} $text]
} {0 0 1 1 1}
test input-load-inside {the devices a port drives inside the block's own subcircuits, named by instance, and those they drive} {
    write_file $netlist ".subckt stage vdd vss in out\nNp out in vdd vdd pmos_lvt nfin=8 l=20n\nNn out in mid vss nmos_slvt nfin=6 l=20n\nC1 mid vss {cwire}\n.ends\n.subckt vcdl vdd vss in vctl out\nX1 vdd vss in y1 stage\nX2 vdd vss y1 y2 stage\nX3 vdd vss y2 out stage\nC5 y1 vss {cwire}\n.ends\n"
    set text [blocks::input_load $netlist vcdl in load]
    list [regexp -line {^\.subckt load vdd vss in$} $text] [regexp -line {^Nx1_p y1 in vdd vdd pmos_lvt nfin=8 l=20n$} $text] \
        [regexp -line {^Nx1_n y1 in x1_mid vss nmos_slvt nfin=6 l=20n$} $text] [regexp -line {^Nx2_n y2 y1 x2_mid vss } $text] \
        [regexp {Nx3_} $text] [regexp -line {^Cx1_1 x1_mid vss \{cwire\}$} $text] [regexp -line {^C5 y1 vss \{cwire\}$} $text]
} {1 1 1 1 0 1 1}
test level-run {a level waits for the level before it and for the faster clock, runs once after a steady delay there and in full after none, and runs no more after a failure or a run} {
    set clocks {2.4e9 2.0e9 1.6e9}
    set results [dict create {0 2.4e9 0} {3e-10 {}} {0 2.4e9 1} {null {no edge}} {0 2.0e9 0} {3e-10 {}}]
    list [blocks::level_run $results {} 0 2.4e9 0 $clocks] [blocks::level_run $results {} 0 2.4e9 2 $clocks] \
        [blocks::level_run $results {} 0 2.0e9 1 $clocks] [blocks::level_run $results {} 0 2.0e9 2 $clocks] \
        [blocks::level_run $results {} 0 1.6e9 0 $clocks] [blocks::level_run $results {{0 1.6e9 0}} 0 1.6e9 0 $clocks] \
        [blocks::level_run $results {} 0 1.6e9 1 $clocks] [blocks::level_run $results {} 1 2.4e9 0 $clocks] \
        [blocks::level_run $results {} 1 2.0e9 0 $clocks] [blocks::level_run [dict create {0 2.4e9 0} {3e-10 {}}] {} 0 2.0e9 1 $clocks]
} {none none full wait single none wait full wait wait}
test level-run-chain-ended {a level past the faster clock's last passing level runs in full without waiting} {
    set results [dict create {0 2.4e9 0} {3e-10 {}} {0 2.4e9 1} {null {no edge}} {0 2.0e9 0} {3e-10 {}} {0 2.0e9 1} {4e-10 {}}]
    blocks::level_run $results {} 0 2.0e9 2 {2.4e9 2.0e9 1.6e9}
} full
test level-run-foreign {a clock that is not one of the clocks fails} -body {
    blocks::level_run {} {} 0 3e9 0 {2.4e9 2.0e9}
} -returnCodes error -result {3e9 is not one of the clocks}
test paired-delays {strobe rises paired by count from the first clock rise, none when too few, and too few clock rises fails} {
    list [blocks::paired_delays {0 5e-10 1e-9} {-1e-11 3e-10 8e-10 1.3e-9} 2] [blocks::paired_delays {0 5e-10} {3e-10} 1] \
        [catch {blocks::paired_delays {0} {3e-10} 1}]
} [list [list 3e-10 [expr {8e-10 - 5e-10}] [expr {1.3e-9 - 1e-9}]] {} 1]
test line-delay-once {one delay at the second clock rise, paired by count, null where its strobe rise is missing or 1.5 periods late} {
    set clock_rises {0 5e-10 1e-9}
    list [blocks::line_delay_once $clock_rises {4.7e-10 9.1e-10 1.41e-9} 5e-10 1] \
        [blocks::line_delay_once $clock_rises {4.7e-10} 5e-10 1] \
        [blocks::line_delay_once $clock_rises {6.2e-10 1.26e-9} 5e-10 1] \
        [blocks::line_delay_once {-1e-11 5e-10} {-2e-11 1e-10 6e-10} 5e-10 1]
} [list [list [expr {9.1e-10 - 5e-10}] {}] {null {no edge}} {null {beyond 1.5 periods}} [list [expr {6e-10 - 5e-10}] {}]]
test line-delay-once-short {a read at the first clock rise, or past the clock rises, fails} {
    list [catch {blocks::line_delay_once {0 5e-10} {4e-10 9e-10} 5e-10 0}] [catch {blocks::line_delay_once {0} {4e-10} 5e-10 1} message] $message
} {1 1 {the clock rises 1 times, not 2}}
test clock-points {each clock's table takes only the runs at that clock, in either order of the results, and a level not run is past the band's last level that passes} {
    set results [dict create {0 2.4e9 0} {3.0e-10 {}} {0 2.4e9 1} {null {no edge}} {0 1.6e9 0} {3.1e-10 {}} \
        {0 1.6e9 1} {6.2e-10 {}} {1 1.6e9 0} {4.0e-10 {}}]
    set reversed [dict create {*}[lreverse [concat {*}[lmap {key value} $results {list $value $key}]]]]
    set points [blocks::clock_points $results {0 1} {1.6e9 2.4e9} {0.5 0.3}]
    list [expr {$points eq [blocks::clock_points $reversed {0 1} {1.6e9 2.4e9} {0.5 0.3}]}] \
        [dict get $points 2.4e9] [dict get $points 1.6e9]
} [list 1 {{0.5 {{3.0e-10 {}} {null {past the band's last level that passes}}}} {0.3 {{null {no edge}} {null {past the band's last level that passes}}}}} \
    {{0.5 {{3.1e-10 {}} {4.0e-10 {}}}} {0.3 {{6.2e-10 {}} {null {past the band's last level that passes}}}}}]
test clock-points-clock-spelling {a clock spelled another way in a result still finds its table} {
    dict get [blocks::clock_points [dict create {0 2400000000.0 0} {3.0e-10 {}}] {0} {2.4e9} {0.5}] 2.4e9
} {{0.5 {{3.0e-10 {}}}}}
test clock-points-foreign {a result at a clock, band or level outside the table fails} {
    list [catch {blocks::clock_points [dict create {0 2.0e9 0} {3e-10 ""}] {0} {1.6e9 2.4e9} {0.5}} message] $message \
        [catch {blocks::clock_points [dict create {2 2.4e9 0} {3e-10 ""}] {0 1} {2.4e9} {0.5}}] \
        [catch {blocks::clock_points [dict create {0 2.4e9 1} {3e-10 ""}] {0} {2.4e9} {0.5}}]
} {1 {a line result at band 0, clock 2.0e9, level 0 lies outside the table} 1 1}
test stat-seconds {user and system ticks of a process, or of its reaped children, from a status line whose name holds spaces} {
    set line "4242 (ngspice -b x) Z 1 4242 4242 0 -1 4194304 1 0 0 0 1234 56 78 9 20 0 1 0 100 0 0"
    list [runs::stat_seconds $line] [runs::stat_seconds $line 1]
} {12.9 0.87}
test stat-seconds-garbled {a status line without its tick fields fails} -body {
    runs::stat_seconds "4242 (ngspice) Z 1 4242"
} -returnCodes error -match glob -result {unparsed process status*}
test runs-any {waiting on any of no runs, or of runs never started, fails} {
    list [catch {runs::await_any {}} message] $message [catch {runs::await_any {never other}} message] $message
} {1 {waiting on no runs} 1 {runs never, other were never started}}
test runs-none {waiting on no runs returns at once, and waiting on one never started fails} {
    list [runs::await {}] [catch {runs::await {never}} message] $message
} {{} 1 {runs never were never started}}
test runs-fallback {a run that fails runs again as its fallback deck, its CPU added, and the failure is kept} -setup {
    rename ngspice::run ngspice::run_saved
    rename ngspice::finish ngspice::finish_saved
    proc ngspice::run {folder name text} {return [open "|sh -c {exec sleep 0.1}" r]}
    proc ngspice::finish {folder name pipe} {
        close $pipe
        if {[incr ::attempts] == 1} {error "ngspice run $name stopped (Error: no operating point)"}
        return "log of the fallback"
    }
    set ::attempts 0
    set runs::replaced {}
    set runs::fell_back {}
    set ::polling [after 200 runs::poll]
} -body {
    runs::submit fallen "first deck" 0 "fallback deck"
    list [runs::await fallen] $::attempts $runs::replaced [string is double -strict [dict get $runs::cpu fallen]] $runs::fell_back
} -cleanup {
    foreach event [after info] {after cancel $event}
    rename ngspice::run {}
    rename ngspice::finish {}
    rename ngspice::run_saved ngspice::run
    rename ngspice::finish_saved ngspice::finish
} -result {{log of the fallback} 2 {{ngspice run fallen stopped (Error: no operating point)}} 1 fallen}
test runs-fallbacks-in-turn {a run whose fallback fails too runs its next fallback, and each failure is kept} -setup {
    rename ngspice::run ngspice::run_saved
    rename ngspice::finish ngspice::finish_saved
    proc ngspice::run {folder name text} {
        lappend ::decks $text
        return [open "|sh -c {exec sleep 0.1}" r]
    }
    proc ngspice::finish {folder name pipe} {
        close $pipe
        if {[incr ::attempts] < 3} {error "ngspice run $name stopped (Error: attempt $::attempts)"}
        return "log of [lindex $::decks end]"
    }
    set ::attempts 0
    set ::decks {}
    set runs::replaced {}
    set runs::fell_back {}
    set ::polling [after 200 runs::poll]
} -body {
    runs::submit fallen_twice "first deck" 0 "second deck" "third deck"
    list [runs::await fallen_twice] $::decks [llength $runs::replaced] [dict exists $runs::fallbacks fallen_twice] $runs::fell_back
} -cleanup {
    foreach event [after info] {after cancel $event}
    rename ngspice::run {}
    rename ngspice::finish {}
    rename ngspice::run_saved ngspice::run
    rename ngspice::finish_saved ngspice::finish
} -result {{log of third deck} {{first deck} {second deck} {third deck}} 2 0 fallen_twice}
removeDirectory blocks_netlist

# model tables
proc pump_currents_of {up down} {
    set currents {}
    foreach band {0 1 2 3} {
        foreach trim {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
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
    list [dict get $table vctl] [dict get $table up 2,1] [dict get $table down 2,13] [llength [dict keys [dict get $table up]]]
} {{0.3 0.4} {4e-06 5e-06} {3e-06 3e-06} 64}
test pump-table-missing {a band and trim without its current fails} -body {
    blocks::pump_table [dict remove [pump_currents_of 4e-6 3e-6] {3 15 1}] {0.3 0.4}
} -returnCodes error -result {no pump current at band 3, trim 15, point 1}

# trim steps over the nominal table, 1.0 1.1 1.2 1.3, then 40/28, 2 and 40/14 of those
proc trim_table {{changes {}}} {
    set currents {}
    foreach band {0 1 2 3} {
        foreach trim {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
            foreach index {0 1} {
                set current [expr {2e-6 * (1 + 0.1 * $band) * (10 + $trim % 4) / 10.0 * [lindex {1.0 1.4285714 2.0 2.8571429} [expr {$trim / 4}]]}]
                set key [list $band $trim $index]
                if {[dict exists $changes $key]} {set current [expr {$current * [dict get $changes $key]}]}
                dict set currents $key [dict create up [expr {$current * 1.01}] down [expr {$current * 0.99}]]
            }
        }
    }
    return $currents
}
proc trim_figures {currents} {
    lmap {name worst} [blocks::trim_steps $currents {0.25 0.5}] {
        lassign $worst value where
        list $name [format %.4f $value] {*}$where
    }
}
test trim-steps-nominal {the nominal table gives its largest step of 1.1, its least of 1.077 and a range of 3.714} {
    lmap figure [trim_figures [trim_table]] {lrange $figure 0 1}
} {{step_max 1.1000} {step_min 1.0769} {range_min 3.7143}}
test trim-steps-doubled {a trim at twice its current gives a step of 2.2 into it and 0.55 out of it} {
    set figures [trim_figures [trim_table {{2 5 1} 2.0}]]
    lreplace $figures 2 2 [lrange [lindex $figures 2] 0 1]
} {{step_max 2.2000 2 5 1} {step_min 0.5455 2 6 1} {range_min 3.7143}}
test trim-steps-order {the worst step and range are found in the last band as in the first} {
    list [trim_figures [trim_table {{3 12 1} 1.05 {3 15 1} 0.9}]] [trim_figures [trim_table {{0 12 0} 1.05 {0 15 0} 0.9}]]
} {{{step_max 1.1538 3 12 1} {step_min 0.9750 3 15 1} {range_min 3.3429 3 15 1}} {{step_max 1.1538 0 12 0} {step_min 0.9750 0 15 0} {range_min 3.3429 0 15 0}}}
test trim-steps-swapped {a table running down the trims gives steps under one and a range under one} {
    set currents {}
    dict for {key value} [trim_table] {
        lassign $key band trim index
        dict set currents [list $band [expr {15 - $trim}] $index] $value
    }
    lmap figure [trim_figures $currents] {lrange $figure 0 1}
} {{step_max 0.9286} {step_min 0.9091} {range_min 0.2692}}
test trim-steps-missing {a missing trim fails} -body {
    blocks::trim_steps [dict remove [trim_table] {1 7 0}] {0.25 0.5}
} -returnCodes error -result {no pump current at band 1, trim 7, point 0}
test trim-steps-negative {a current that is not positive fails} -body {
    set currents [trim_table]
    dict set currents {2 0 1} [dict create up -1e-6 down -1e-6]
    blocks::trim_steps $currents {0.25 0.5}
} -returnCodes error -result {no positive pump current at band 2, trim 0, point 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "blocks: $passed passed, $failed failed"
exit [expr {$failed > 0}]
