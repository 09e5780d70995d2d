# ratstrobe loop bench: line sweep, all-transistor phase-step run, settling run
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    return $default
}

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
    if {![info exists env($name)]} {error "$name is not set"}
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)

set period 500e-12
set code 32
set trim 1
set step [setting RATSTROBE_STEP 2.5e-12]
set settle_stop [setting RATSTROBE_SETTLE_STOP 1.2e-6]
set settle_window 200e-9
set step_run 100e-9
set error_start 20e-12
set settle_mode [setting RATSTROBE_SETTLE_MODE transistors]
set sweep_voltages {0.25 0.30 0.35 0.40 0.45 0.50}

# stand-ins for development runs
set models [dict create]
set extra_files {}
foreach block [setting RATSTROBE_STANDINS ""] {
    dict set models $block ${block}_behavioural
    lappend extra_files [file join $root behavioural $block.sp]
}
set vhigh_in [expr {$vdd * 0.48 / 0.70}]
set vlow_in [expr {$vdd * 0.27 / 0.70}]

# ngspice in its own folder, log checked since ASAP7 aborts with exit code 0
proc run_ngspice {name text} {
    set run [file join $::folder $name]
    file mkdir $run
    set handle [open [file join $run deck.sp] w]
    puts $handle $text
    close $handle
    return [open "|sh -c {cd '$run' && exec ngspice -b deck.sp > run.log 2>&1}" r]
}

proc finish_ngspice {name pipe} {
    set run [file join $::folder $name]
    if {[catch {close $pipe} message]} {error "ngspice run $name failed: $message; see $run/run.log"}
    set handle [open [file join $run run.log]]
    set log [read $handle]
    close $handle
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal|FATAL)\M} {Timestep too small} {simulation\(s\) aborted} {(?m)^\s*error:}} {
        if {[regexp -- $pattern $log line]} {error "ngspice run $name stopped ($line); see $run/run.log"}
    }
    return $log
}

proc logged_value {log name} {
    if {![regexp -line -- "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no value of $name in the log"
    }
    return $value
}

proc interpolate {xs ys x} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($x - $x0) * ($x - $x1) <= 0} {return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]}
    }
    error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
}

# line sweep
set started [clock seconds]
set sweep_step 2e-12
set pipe [run_ngspice sweep [deck::line_sweep $header $netlist $root $period $vdd $sweep_voltages 3.2e-9 $sweep_step $models $extra_files]]
finish_ngspice sweep $pipe
set index 0
set td_values {}
foreach band {0 1 2 3} {
    set delays($band) {}
    foreach voltage $sweep_voltages {
        set table [measure::read_table [file join $folder sweep sweep$index.txt]]
        set time [dict get $table time]
        set clock_rises [measure::crossings $time [dict get $table v(clk)] [expr {$vdd / 2}] rise]
        set strobe_rises [measure::crossings $time [dict get $table v(strobe)] [expr {$vdd / 2}] rise]
        set delayed_rises [measure::crossings $time [dict get $table v(clkd)] [expr {$vdd / 2}] rise]
        if {[llength $strobe_rises] < 3 || [llength $clock_rises] < 4} {error "band $band at $voltage V: the line passed too few edges"}
        lappend delays($band) [expr {([lindex $strobe_rises 1] - [lindex $clock_rises 1] + [lindex $strobe_rises 2] - [lindex $clock_rises 2]) / 2}]
        lappend td_values [expr {[lindex $delayed_rises 2] - [lindex $clock_rises 2]}]
        incr index
    }
    puts "line band $band: [join [lmap voltage $sweep_voltages delay $delays($band) {format {%.2f V %.1f ps} $voltage [expr {$delay * 1e12}]}] {, }]"
}
set td [measure::mean $td_values]

# band and lock point: the band that holds the target farthest inside its acceptance thresholds
set target [expr {$period + $code / 64.0 * $td}]
set best_margin -1
foreach band {0 1 2 3} {
    set reversed_voltages [lreverse $sweep_voltages]
    set reversed_delays [lreverse $delays($band)]
    if {$target < [lindex $delays($band) end] || $target > [lindex $delays($band) 0]} continue
    set voltage [interpolate $reversed_delays $reversed_voltages $target]
    set margin [expr {min($voltage - $vlow_in, $vhigh_in - $voltage)}]
    if {$margin > $best_margin} {
        set best_margin $margin
        set chosen_band $band
        set vctl_lock $voltage
    }
}
if {$best_margin <= 0} {error "no band holds [format %.1f [expr {$target * 1e12}]] ps inside its acceptance thresholds"}
set below [interpolate [lreverse $delays($chosen_band)] [lreverse $sweep_voltages] [expr {$target + 10e-12}]]
set above [interpolate [lreverse $delays($chosen_band)] [lreverse $sweep_voltages] [expr {$target - 10e-12}]]
set gain [expr {20e-12 / ($above - $below)}]
set vctl_start [expr {$vctl_lock - $error_start / $gain}]
puts [format "lock point: band %d, vctl %.4f V, line gain %.2f ns/V, preset %.4f V, TD %.1f ps" $chosen_band $vctl_lock [expr {$gain * 1e9}] $vctl_start [expr {$td * 1e12}]]
puts "line sweep took [expr {[clock seconds] - $started}] s"

# closed-loop runs
set release 1.0e-9
set exit_time [expr {8 * $period + $period / 2 + 20e-12}]
set setup [dict create period $period band $chosen_band trim $trim code $code release $release exit $exit_time \
    vctl_start $vctl_start initial [setting RATSTROBE_INITIAL ""] step $step extra_files $extra_files models $models top dll_loop]
set step_setup [dict replace $setup stop [expr {$exit_time + $step_run}]]
set settle_setup [dict replace $setup stop $settle_stop]
if {$settle_mode ne "transistors"} {
    error "settling mode $settle_mode is not built"
}
set started [clock seconds]
set step_pipe [run_ngspice step [deck::loop "ratstrobe phase-step run" $header $netlist $root $step_setup]]
set settle_pipe [run_ngspice settle [deck::loop "ratstrobe settling run" $header $netlist $root $settle_setup]]
set step_log [finish_ngspice step $step_pipe]
puts "phase-step run took [expr {[clock seconds] - $started}] s"
set settle_log [finish_ngspice settle $settle_pipe]
puts "settling run ($settle_mode) took [expr {[clock seconds] - $started}] s"

proc loop_edges {name} {
    set table [measure::read_table [file join $::folder $name edges.txt]]
    set time [dict get $table time]
    set level [expr {$::vdd / 2}]
    return [dict create \
        clock [measure::crossings $time [dict get $table v(clk)] $level rise] \
        delayed [measure::crossings $time [dict get $table v(xdll.clkd)] $level rise] \
        strobe [measure::crossings $time [dict get $table v(strobe)] $level rise] \
        strobe_falls [measure::crossings $time [dict get $table v(strobe)] $level fall]]
}

# phase-step figures
set edges [loop_edges step]
set clock_edges [dict get $edges clock]
set run_td [measure::mean [lmap clock [lrange $clock_edges 2 end-2] delayed [lrange [dict get $edges delayed] 2 end-2] {expr {$delayed - $clock}}]]
set run_target [expr {$period + $code / 64.0 * $run_td}]
set errors [measure::placement_errors $clock_edges [dict get $edges strobe] $run_target]
set stop [dict get $step_setup stop]
set count_error [measure::count_error $clock_edges [dict get $edges strobe] $run_target $period $exit_time $stop]
set first_window [list $exit_time [expr {$exit_time + 10e-9}]]
set last_window [list [expr {$stop - 10e-9}] $stop]
set sign [measure::correction_sign $errors $first_window $last_window]
set start_error [measure::mean [measure::errors_between $errors {*}$first_window]]
set end_error [measure::mean [measure::errors_between $errors {*}$last_window]]
lassign [measure::duty_range [dict get $edges strobe] [dict get $edges strobe_falls] [expr {$release + 2 * $period}] $stop] duty_min duty_max
set supply_current [logged_value $step_log supply_current]
set decay [measure::decay_per_cycle [lmap pair $errors {
    if {[lindex $pair 0] < $exit_time} continue
    list [lindex $pair 0] [lindex $pair 1]
}] $period]

# settling figures
set edges [loop_edges settle]
set errors [measure::placement_errors [dict get $edges clock] [dict get $edges strobe] $run_target]
set settle_error [measure::mean [measure::errors_between $errors [expr {$settle_stop - $settle_window}] $settle_stop]]
set drift [expr {[measure::mean [measure::errors_between $errors [expr {$settle_stop - $settle_window}] [expr {$settle_stop - $settle_window / 2}]]] \
    - [measure::mean [measure::errors_between $errors [expr {$settle_stop - $settle_window / 2}] $settle_stop]]}]

puts "settling run: $settle_mode, [format %.0f [expr {$settle_stop * 1e9}]] ns from a [format %.0f [expr {$error_start * 1e12}]] ps error, mean over the last [format %.0f [expr {$settle_window * 1e9}]] ns"
puts [format "td_ps = %.3f" [expr {$run_td * 1e12}]]
puts [format "band = %d" $chosen_band]
puts [format "lock_vctl = %.4f" $vctl_lock]
puts [format "line_gain_ns_per_v = %.3f" [expr {$gain * 1e9}]]
puts [format "step_start_error_ps = %.3f" [expr {$start_error * 1e12}]]
puts [format "step_end_error_ps = %.3f" [expr {$end_error * 1e12}]]
puts [format "step_decay_per_cycle = %.6g" $decay]
puts [format "count_error = %d" $count_error]
puts [format "correction_sign = %d" $sign]
puts [format "duty_min_pct = %.3f" $duty_min]
puts [format "duty_max_pct = %.3f" $duty_max]
puts [format "power_mw = %.4f" [expr {-$supply_current * $vdd * 1e3}]]
puts [format "settle_drift_ps = %.3f" [expr {$drift * 1e12}]]
puts [format "settle_error_ps = %.3f" [expr {abs($settle_error) * 1e12}]]
