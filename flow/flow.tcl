# ratstrobe flow bench
set here [file dirname [file normalize [info script]]]

namespace eval flow {
    variable design ratstrobe_logic

    proc read_text {path} {
        if {![file exists $path]} {error "flow: no report $path"}
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc number {text path} {
        if {![string is double -strict $text] || [string match -nocase *n* $text]} {
            error "flow: $path has $text where a number should be"
        }
        return $text
    }

    # clk4 period in ns and the smallest derate in percent, from the SDC that the flow wrote last
    proc constraints {path} {
        set period ""
        set derates {}
        foreach line [split [read_text $path] \n] {
            if {[regexp {^create_clock -name clk4 } $line]} {
                if {![regexp {^create_clock -name clk4 -period (\S+) } $line -> value]} {
                    error "flow: $path has a clk4 line without a period: $line"
                }
                set period [expr {[number $value $path] / 1000.0}]
            } elseif {[regexp {^set_timing_derate } $line]} {
                if {![regexp {^set_timing_derate (?:-(?:cell|net)_delay )?-(early|late) (?:-(?:clock|data) )?(\S+)$} \
                        $line -> side value]} {
                    error "flow: $path has a derate that cannot be read: $line"
                }
                set value [number $value $path]
                dict lappend derates $side [expr {$side eq "early" ? 1.0 - $value : $value - 1.0}]
            }
        }
        if {$period eq ""} {error "flow: $path creates no clk4"}
        foreach side {early late} {
            if {![dict exists $derates $side]} {error "flow: $path has no $side derate"}
        }
        set least [tcl::mathfunc::min {*}[dict get $derates early] {*}[dict get $derates late]]
        return [dict create clock4_period_ns $period derate_pct [expr {100.0 * $least}]]
    }

    # worst setup and hold slack in ns at each corner
    proc slacks {path} {
        set figures [dict create]
        foreach line [split [string trim [read_text $path]] \n] {
            if {![regexp {^(slow|fast) (setup|hold) (\S+) ps$} $line -> corner check value]} {
                error "flow: $path has a line that cannot be read: $line"
            }
            set name ${check}_slack_${corner}_ns
            if {[dict exists $figures $name]} {error "flow: $path gives $check at $corner twice"}
            set value [number $value $path]
            # An unconstrained corner reads as a huge slack.
            if {abs($value) > 1e6} {error "flow: $path has no constrained $check path at $corner"}
            dict set figures $name [expr {$value / 1000.0}]
        }
        foreach corner {slow fast} {
            foreach check {setup hold} {
                if {![dict exists $figures ${check}_slack_${corner}_ns]} {
                    error "flow: $path has no $check slack at $corner"
                }
            }
        }
        return $figures
    }

    # violations left by the detailed router's last pass
    proc violations {path} {
        set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} [read_text $path]]
        if {$counts eq ""} {error "flow: $path gives no count of violations"}
        return [dict create route_violations [number [lindex $counts end] $path]]
    }

    # total power in mW, which must be at the 500 MHz clk4 of a 2 GHz clock
    proc power {path} {
        set text [read_text $path]
        if {![regexp -line {^clk4\s+(\S+)\s} $text -> period]} {error "flow: $path gives no clk4 period"}
        if {[number $period $path] != 2000.0} {error "flow: $path has clk4 at $period ps, not 2000"}
        if {![regexp -line {^\s+Power\s.*\(Watts\)$} $text]} {error "flow: $path gives power in no known unit"}
        if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $text -> internal switching leakage total]} {
            error "flow: $path has no total power"
        }
        return [dict create power_mw [expr {1000.0 * [number $total $path]}]]
    }

    proc figures {results reports logs} {
        return [dict merge \
            [constraints [file join $results 6_final.sdc]] \
            [slacks [file join $reports 6_corners.rpt]] \
            [violations [file join $logs 5_2_route.log]] \
            [power [file join $reports 6_power.rpt]]]
    }
}

if {[info script] ne $::argv0} return

set root [file dirname $here]
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    puts "flow: cannot run, FLOW_HOME names no ORFS flow"
    exit 1
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $here config.mk] \
    WORK_HOME=$work NUM_CORES=2]

# Flow, then power on its result
# The flow's run target pipes through tee, so a failed power run shows as a missing report.
if {[catch {exec {*}$make finish >& [file join $work flow.log]}]} {
    puts "flow: ORFS stopped, see [file join $work flow.log]"
    exit 1
}
if {[catch {exec {*}$make run RUN_SCRIPT=[file join $here power.tcl] >& [file join $work power.log]}]} {
    puts "flow: the power run stopped, see [file join $work power.log]"
    exit 1
}

set place [file join asap7 $flow::design base]
if {[catch {flow::figures [file join $work results $place] [file join $work reports $place] \
        [file join $work logs $place]} figures]} {
    puts $figures
    exit 1
}
dict for {name value} $figures {
    puts "$name = [format %.6g $value]"
}
