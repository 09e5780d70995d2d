# ratstrobe loop bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here ngspice.tcl]
source [file join $here blocks_deck.tcl]
source [file join $here blocks_measure.tcl]
source [file join $here blocks_runs.tcl]
package require json::write

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    return $default
}

set root [pwd]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_CSCALE} {
    if {![info exists env($name)]} {error "$name is not set"}
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set runs::folder $folder
set runs::workers 2
after 200 runs::poll

set period 500e-12
set code 32
set step [setting RATSTROBE_STEP 2.5e-12]
set error_start 20e-12
# The pair runs 60 ns after the exit, about a quarter of a time constant at the slowest corner, which is
# what the settled point's fit needs (see doc/loop_bench.md).
set pair_run [setting RATSTROBE_PAIR_RUN 60e-9]
set pair_fit_from 2e-9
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

# ngspice lowers the case of a path in sim_args, so the compiled modulator is linked into the run folder.
proc run_ngspice {name text} {
    return [ngspice::run $::folder $name $text [list modulator.vvp [file join $::root build rtl sigma_delta_cosim.vvp]]]
}

proc finish_ngspice {name pipe} {
    return [ngspice::finish $::folder $name $pipe]
}

# Straight-line interpolation in a table, and with extend set, extrapolation from its end segments.
proc interpolate {xs ys x {extend 0}} {
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {($x - $x0) * ($x - $x1) <= 0} {return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]}
    }
    if {!$extend || [llength $xs] < 2} {error "$x lies outside [lindex $xs 0] to [lindex $xs end]"}
    set near [expr {abs($x - [lindex $xs 0]) < abs($x - [lindex $xs end]) ? {0 1} : {end-1 end}}]
    lassign [lmap i $near {lindex $xs $i}] x0 x1
    lassign [lmap i $near {lindex $ys $i}] y0 y1
    return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
}

# Bias and pump at DC, whose operating point also gives the bias's levels for the line sweep. The pump runs as
# in the blocks bench: band 0 at every trim and the other bands at trim 9, two decks at once, with the rest of
# the table composed from them, each first as the deck of one pump by source stepping alone, then the deck that
# restarts each setting and the copies as fallbacks. The restart decks alone took 68 to 100 s at the three
# corners in CI's run.
set pump_started [clock seconds]
set pump_decks [blocks::pump_settings]
dict for {name settings} $pump_decks {
    set pump_setup [dict merge [dict create vdd $vdd voltages $sweep_voltages] $settings]
    runs::submit $name [blocks::pump_deck $header $netlist [dict replace $pump_setup stepping source]] 0 \
        [blocks::pump_deck $header $netlist [dict replace $pump_setup restart 1]] \
        [blocks::pump_copies_deck $header $netlist [dict replace $pump_setup stepping source]]
}
set pump_log [join [lmap name [dict keys $pump_decks] {runs::await $name}] \n]
puts "pump DC decks took [expr {[clock seconds] - $pump_started}] s"
set results [blocks::dc_results $pump_log $sweep_voltages [blocks::setting_pairs $pump_decks]]
set pump_currents [blocks::composed_currents [blocks::pump_currents $results] $sweep_voltages $blocks::reference_trim]
set bias [dict get $results bias]

# Line sweep: one run a point, a copy of line and buffer as in the blocks bench with nbias held at the bias's
# operating point, the strobe loaded by the selector's strobe input and the clock by the selector's and the
# divider's clock inputs, two runs at once. A point runs 3.5 periods from the operating point and is read at
# the third clock rise against the second, and counts only where those two delays agree within 5 ps under one
# and a half periods. Near the slow end of a band the line cannot pass a 2 GHz clock: it drops edges, and a
# delay paired by edge count then reads a period long, so such a point is left out. The sweep keeps a largest
# step of 2 ps, since at 2.5 ps the probe at ff stopped with a time step too small on the bench clock's pad.
set sweep_step 2e-12
set line_periods 3
set line_tolerance 5e-12
set bias_levels [dict create nbias [dict get $bias nbias]]
set line_runs {}
# Each point runs the blocks bench's decks in turn: source stepping alone for its operating point, and where
# that finds none, Sparse in place of KLU, then gmin stepping first with each solver.
proc submit_point {run vctl band} {
    set setup [dict create period $::period vdd $::vdd step $::sweep_step \
        stop [expr {($::line_periods + 0.5) * $::period + 60e-12}] points [list [list p $vctl $band $::vdd]] \
        bias_levels $::bias_levels]
    set decks [lmap deck [blocks::line_decks $::header $::netlist $setup] {
        deck::with_models $deck $::models $::extra_files
    }]
    runs::submit $run [lindex $decks 0] 0 {*}[lrange $decks 1 end]
    lappend ::line_runs $run
}
proc read_point {run} {
    set table [measure::read_table [file join $::folder $run line.txt]]
    set time [dict get $table time]
    set level [expr {$::vdd / 2}]
    lassign [blocks::line_delay [measure::crossings $time [dict get $table v(clk_p)] $level rise] \
        [measure::crossings $time [dict get $table v(strobe_p)] $level rise] $::period $::line_tolerance \
        [expr {$::line_periods - 1}]] delay reason
    if {$delay eq "null"} {return [list {} $reason]}
    return [list $delay [format "%.1f ps" [expr {$delay * 1e12}]]]
}

# TD from one run of the selector as the loop loads it, beside the band probe at the middle of the acceptance
# window. TD is read from the clk mux input to the clkd mux input at the second and third clock rises, which
# gave it within 0.01 ps of a run twice as long at tt. The strobe follows the clock by 32/64 of a nominal
# 80 ps TD, as the locked loop places it.
set started [clock seconds]
set td_setup [dict create period $period step $sweep_step stop [expr {2 * $period + 200e-12}] \
    strobe_delay [expr {$code / 64.0 * 80e-12}] models $models extra_files $extra_files]
runs::submit td [deck::selector_td $header $netlist [dict replace $td_setup stepping source]] 0 \
    [deck::selector_td $header $netlist $td_setup]
lappend line_runs td
set middle [expr {($vlow_in + $vhigh_in) / 2}]
foreach band {0 1 2 3} {submit_point probe_$band $middle $band}
runs::await [concat td [lmap band {0 1 2 3} {string cat probe_$band}]]
set td [blocks::td [measure::read_table [file join $folder td td.txt]] [expr {$vdd / 2}] [expr {$period / 2}]]
set report {}
foreach band {0 1 2 3} {
    lassign [read_point probe_$band] probe_delay($band) text
    lappend report "band $band $text"
}
set target [expr {$period + $code / 64.0 * $td}]
set chosen_band ""
foreach band {0 1 2 3} {
    set delay $probe_delay($band)
    if {$delay eq ""} continue
    set distance [expr {abs(log($delay / $target))}]
    if {$chosen_band eq "" || $distance < $nearest} {
        set nearest $distance
        set chosen_band $band
    }
}
puts [format "band probe at %.3f V: %s" $middle [join $report {, }]]
if {$chosen_band eq ""} {error "no band passes the clock at [format %.3f $middle] V"}

set names {}
foreach voltage $sweep_voltages index [lsearch -all $sweep_voltages *] {
    submit_point sweep_$index $voltage $chosen_band
    lappend names sweep_$index
}
runs::await $names
foreach band {0 1 2 3} {
    set voltages($band) {}
    set delays($band) {}
}
set report {}
foreach voltage $sweep_voltages index [lsearch -all $sweep_voltages *] {
    lassign [read_point sweep_$index] delay text
    lappend report [format "%.2f V %s" $voltage $text]
    if {$delay eq ""} continue
    lappend voltages($chosen_band) $voltage
    lappend delays($chosen_band) $delay
}
puts "line band $chosen_band: [join $report {, }]"

# Lock point inside the acceptance thresholds
if {[llength $delays($chosen_band)] < 2 || $target > [lindex $delays($chosen_band) 0] || $target < [lindex $delays($chosen_band) end]} {
    error "band $chosen_band does not reach [format %.1f [expr {$target * 1e12}]] ps"
}
set vctl_lock [interpolate $delays($chosen_band) $voltages($chosen_band) $target]
if {$vctl_lock < $vlow_in || $vctl_lock > $vhigh_in} {
    error "band $chosen_band holds [format %.1f [expr {$target * 1e12}]] ps at [format %.4f $vctl_lock] V, outside its acceptance thresholds"
}

# Two more points 15 mV either side of the lock point, for the model's gain there. The eight-stage line's
# gain bends so much between points 50 mV apart that the model's straight lines between them gave a decay
# 23 % off the transistors' at tt.
set fine_voltages [lmap offset {-0.015 0.015} {format %.4f [expr {$vctl_lock + $offset}]}]
foreach voltage $fine_voltages index {0 1} {submit_point fine_$index $voltage $chosen_band}
runs::await {fine_0 fine_1}
set points [lmap voltage $voltages($chosen_band) delay $delays($chosen_band) {list $voltage $delay}]
set report {}
foreach voltage $fine_voltages index {0 1} {
    lassign [read_point fine_$index] delay text
    lappend report [format "%.4f V %s" $voltage $text]
    if {$delay eq ""} {error "band $chosen_band passes no clock at [format %.4f $voltage] V, beside its lock point"}
    lappend points [list $voltage $delay]
}
puts "line band $chosen_band beside the lock point: [join $report {, }]"
set points [lsort -real -index 0 $points]
set voltages($chosen_band) [lmap point $points {lindex $point 0}]
set delays($chosen_band) [lmap point $points {lindex $point 1}]
set table_voltages [lsort -real -unique [concat $sweep_voltages $fine_voltages]]

set vctl_lock [interpolate $delays($chosen_band) $voltages($chosen_band) $target]
set below [interpolate $delays($chosen_band) $voltages($chosen_band) [expr {$target + 10e-12}]]
set above [interpolate $delays($chosen_band) $voltages($chosen_band) [expr {$target - 10e-12}]]
set gain [expr {20e-12 / ($above - $below)}]
set vctl_late [expr {$vctl_lock - $error_start / $gain}]
set vctl_early [expr {$vctl_lock + $error_start / $gain}]
puts [format "lock point: band %d, vctl %.4f V, line gain %.2f ns/V, presets %.4f and %.4f V, TD %.1f ps" $chosen_band \
    $vctl_lock [expr {$gain * 1e9}] $vctl_late $vctl_early [expr {$td * 1e12}]]
foreach problem $runs::replaced {puts "run failed and ran again as its fallback deck: [regsub -all {\s+} $problem { }]"}
set seconds [lmap run $line_runs {expr {[dict exists $runs::cpu $run] ? [dict get $runs::cpu $run] : ""}}]
if {"" in $seconds} {
    puts "line sweep took [expr {[clock seconds] - $started}] s, CPU not read for every run"
} else {
    puts [format "line sweep took %d s, %.1f CPU-s in %d runs" [expr {[clock seconds] - $started}] \
        [tcl::mathop::+ {*}$seconds] [llength $line_runs]]
}

# Model table from this run's line sweep, TD, pump DC sweeps and bias. Leakage, offsets, injection, the
# selector's shifts and noise are not measured here and go in as zero, which moves the lock point but not
# the decay.
set handle [open $netlist]
set netlist_text [read $handle]
close $handle
if {![regexp -line {^Cl vctl vss \{([0-9.]+)p\*cscale\}} $netlist_text -> picofarads]} {
    error "no loop capacitor Cl on vctl in the pump's netlist"
}
set loop_capacitance [expr {$picofarads * 1e-12 * $env(SIGNOFF_CSCALE)}]

proc write_model_table {path run_td reset_delay reset_source} {
    global corner vdd period sweep_voltages table_voltages voltages delays bias loop_capacitance pump_currents
    set line_delays {}
    foreach table_band {0 1 2 3} {
        lappend line_delays [json::write array {*}[lmap voltage $table_voltages {
            set at [lsearch -real $voltages($table_band) $voltage]
            expr {$at < 0 ? "null" : [format %.6g [lindex $delays($table_band) $at]]}
        }]]
    }
    set handle [open $path w]
    puts $handle [json::write object \
        corner [json::write string $corner] \
        source [json::write string "loop bench at $corner, schematic: line from its 2 GHz sweep of the band in use, TD from a run of the selector or the loop pair, pump from DC sweeps, thresholds and vfast from the bias's operating point, $reset_source; leakage, comparator offsets, injection, the PFD's dead zone and release, selector shifts and noise not measured here and set to zero, and the preset time constant a placeholder"] \
        vdd $vdd \
        td [format %.6g $run_td] \
        capacitance [format %.6g $loop_capacitance] \
        leakage 0 \
        vfast [format %.6g [dict get $bias vfast]] \
        preset_time_constant 1e-07 \
        thresholds [blocks::thresholds_table $bias] \
        comparator_offset [json::write object above 0 below 0] \
        line [json::write array [json::write object clock_hz [format %.6g [expr {1.0 / $period}]] \
            vctl [blocks::json_numbers $table_voltages] delay [json::write array {*}$line_delays]]] \
        pump [blocks::pump_table $pump_currents $sweep_voltages] \
        pump_ratio_3sigma null \
        pfd [json::write object reset_delay [format %.6g $reset_delay] dead_zone 0 release_delay 0] \
        injection 0 \
        selector [json::write object shift_to_delayed 0 shift_to_clock 0 sampler_offset 0] \
        noise [json::write object line_white 0 line_flicker 0 pump_current 0 reference 0]]
    close $handle
}

proc run_model {arguments} {
    set command [list [file join $::root .venv bin python] -m ratstrobe_model {*}$arguments]
    if {[catch {exec env PYTHONPATH=[file join $::root model] {*}$command 2>@1} output]} {
        error "the model's run failed: $output"
    }
    return $output
}

# The trim calibration would pick in this band, from a table whose reset delay is a nominal 20 ps
set model_table [file join $folder model_parameters.json]
write_model_table [file join $folder model_trim.json] $td 20e-12 "the PFD's reset delay a nominal 20 ps"
set trim_output [run_model [list decay [file join $folder model_trim.json] --clock [expr {1.0 / $period}] \
    --band $chosen_band --code $code --error $error_start --cycles 200]]
set trim [expr {int([ngspice::logged_value $trim_output trim])}]
if {$trim ni $blocks::trims} {error "the trim calibration picked trim $trim, which the pump does not have"}
puts "trim calibration picks in band $chosen_band: $trim"

# loop pair
set release 1.0e-9
set exit_time [expr {8 * $period + $period / 2 + 20e-12}]
set stop [expr {$exit_time + $pair_run}]
set setup [dict create period $period band $chosen_band trim $trim code $code release $release exit $exit_time \
    vctl_start $vctl_late initial [setting RATSTROBE_INITIAL ""] step $step options "" extra_files $extra_files \
    models $models top dll_loop stop $stop]

# Time-step study: the first 10 ns after the exit at each largest step, and at 5 and 10 ps with a charge
# tolerance of 1e-16 C, strobe edges compared with the run at 1 ps. One run at a time, so that their
# times compare. The larger steps are expected to stop with a time step too small at default tolerances.
if {[setting RATSTROBE_STUDY ""] eq "timestep"} {
    set studies {1e-12 {} 2.5e-12 {} 5e-12 {} 10e-12 {} 5e-12 chgtol=1e-16 10e-12 chgtol=1e-16}
    set names {}
    set failed {}
    foreach {candidate options} $studies {
        set name step_[format %g [expr {$candidate * 1e12}]]ps[regsub -all {[=.]} $options _]
        lappend names $name
        set began [clock seconds]
        set pipe [run_ngspice $name [deck::loop "ratstrobe time-step study" $header $netlist $root \
            [dict replace $setup stop [expr {$exit_time + 10e-9}] step $candidate options $options]]]
        if {[catch {finish_ngspice $name $pipe} message]} {lappend failed $name; puts "$name: $message"}
        puts "$name took [expr {[clock seconds] - $began}] s"
    }
    set reference {}
    foreach name $names {
        if {$name in $failed} continue
        set table [measure::read_table [file join $folder $name edges.txt]]
        set edges [measure::crossings [dict get $table time] [dict get $table v(strobe)] [expr {$vdd / 2}] rise]
        if {$reference eq ""} {set reference $edges}
        set count [expr {min([llength $edges], [llength $reference])}]
        set differences [lmap edge [lrange $edges 0 $count-1] first [lrange $reference 0 $count-1] {expr {abs($edge - $first)}}]
        puts [format "%s: %d strobe edges, largest difference from the finest step %.3f ps, mean %.3f ps" $name \
            [llength $edges] [expr {[tcl::mathfunc::max {*}$differences] * 1e12}] [expr {[measure::mean $differences] * 1e12}]]
    }
    exit [expr {"step_1ps" in $failed || "step_2.5ps" in $failed}]
}

# ngspice with this kit can stop with a time step too small on a bench clock buffer at default tolerances,
# and a small change of the start point moves or removes the stop (doc/timestep.md). A run that stops so is
# made once more with a charge tolerance of 1e-16 C, which mended every such stop in the time-step study.
proc finish_loop_run {name title setup pipe} {
    if {![catch {finish_ngspice $name $pipe} log]} {return $log}
    if {![string match "*Timestep too small*" $log]} {error $log}
    puts "$title stopped with a time step too small at default tolerances; made again with chgtol=1e-16"
    set pipe [run_ngspice $name [deck::loop "ratstrobe $title" $::header $::netlist $::root [dict replace $setup options chgtol=1e-16]]]
    return [finish_ngspice $name $pipe]
}
set started [clock seconds]
set pipes {}
foreach run {late early} preset [list $vctl_late $vctl_early] {
    set run_setup($run) [dict replace $setup vctl_start $preset]
    lappend pipes [run_ngspice $run [deck::loop "ratstrobe loop pair, $run run" $header $netlist $root $run_setup($run)]]
}
foreach run {late early} pipe $pipes {
    set log($run) [finish_loop_run $run "$run run" $run_setup($run) $pipe]
}
puts "loop pair took [expr {[clock seconds] - $started}] s"

proc loop_edges {name} {
    set table [measure::read_table [file join $::folder $name edges.txt]]
    set time [dict get $table time]
    set level [expr {$::vdd / 2}]
    return [dict create \
        clock [measure::crossings $time [dict get $table v(clk)] $level rise] \
        mux [measure::crossings $time [dict get $table v(xdll.xselector.clk_mux)] $level rise] \
        delayed [measure::crossings $time [dict get $table v(xdll.xselector.clkd_mux)] $level rise] \
        strobe [measure::crossings $time [dict get $table v(strobe)] $level rise] \
        strobe_falls [measure::crossings $time [dict get $table v(strobe)] $level fall] \
        up [measure::crossings $time [dict get $table v(xdll.up)] $level rise] \
        up_falls [measure::crossings $time [dict get $table v(xdll.up)] $level fall] \
        down [measure::crossings $time [dict get $table v(xdll.dn)] $level rise] \
        down_falls [measure::crossings $time [dict get $table v(xdll.dn)] $level fall]]
}

# figures of each run
set td_samples {}
foreach run {late early} {
    set edges($run) [loop_edges $run]
    foreach clock [lrange [dict get $edges($run) mux] 2 end-2] delayed [lrange [dict get $edges($run) delayed] 2 end-2] {
        lappend td_samples [expr {$delayed - $clock}]
    }
}
set run_td [measure::mean $td_samples]
set run_target [expr {$period + $code / 64.0 * $run_td}]
set first_window [list $exit_time [expr {$exit_time + 10e-9}]]
set last_window [list [expr {$stop - 10e-9}] $stop]
set reset_pulses {}
foreach run {late early} {
    set clock_edges [dict get $edges($run) clock]
    set strobe_edges [dict get $edges($run) strobe]
    set errors($run) [measure::placement_errors $clock_edges $strobe_edges $run_target]
    set counts($run) [measure::count_error $clock_edges $strobe_edges $run_target $period $exit_time $stop]
    set signs($run) [measure::correction_sign $errors($run) $first_window $last_window]
    set duties($run) [measure::duty_range $strobe_edges [dict get $edges($run) strobe_falls] [expr {$release + 2 * $period}] $stop]
    set start_errors($run) [measure::mean [measure::errors_between $errors($run) {*}$first_window]]
    set end_errors($run) [measure::mean [measure::errors_between $errors($run) {*}$last_window]]
    lappend reset_pulses {*}[measure::shorter_pulses [measure::within [dict get $edges($run) up] $exit_time $stop] \
        [dict get $edges($run) up_falls] [dict get $edges($run) down] [dict get $edges($run) down_falls] $period]
}
set count_error [measure::pair_count $counts(late) $counts(early)]
set sign [measure::pair_sign $signs(late) $signs(early)]
lassign [measure::pair_duty $duties(late) $duties(early)] duty_min duty_max
set reset_delay [measure::mean $reset_pulses]
set supply_current [ngspice::logged_value $log(late) supply_current]

# decay and settled point from the pair
set pairs [lmap pair [measure::pair_errors $errors(late) $errors(early) $period] {
    if {[lindex $pair 0] < $exit_time + $pair_fit_from || [lindex $pair 0] > $stop} continue
    set pair
}]
lassign [measure::pair_fit $pairs $period] decay settled amount covered

# The model on the same step, with this pair's TD and reset delay
write_model_table $model_table $run_td $reset_delay "the PFD's reset delay from the shorter pulse of each pair in the loop pair"
set model_output [run_model [list decay $model_table --clock [expr {1.0 / $period}] --band $chosen_band --trim $trim \
    --code $code --error $error_start --cycles [expr {int(round($pair_run / $period))}]]]
set model_decay [ngspice::logged_value $model_output decay_per_cycle]
set model_error [expr {100.0 * abs($model_decay - $decay) / $decay}]

set described "every block on transistors"
if {[llength [dict keys $models]] > 0} {set described "stand-ins for [join [dict keys $models] {, }], every other block on transistors"}
puts "loop pair: $described, [format %.0f [expr {$pair_run * 1e9}]] ns after the exit from [format %.0f [expr {$error_start * 1e12}]] ps either side of the sweep's lock point, fitted from [format %.0f [expr {$pair_fit_from * 1e9}]] ns after the exit"
puts [format "td_ps = %.3f" [expr {$run_td * 1e12}]]
puts [format "band = %d" $chosen_band]
puts [format "trim = %d" $trim]
puts [format "lock_vctl = %.4f" $vctl_lock]
puts [format "line_gain_ns_per_v = %.3f" [expr {$gain * 1e9}]]
foreach run {late early} {
    puts [format "${run}_start_error_ps = %.3f" [expr {$start_errors($run) * 1e12}]]
    puts [format "${run}_end_error_ps = %.3f" [expr {$end_errors($run) * 1e12}]]
    puts [format "${run}_count_error = %d" $counts($run)]
    puts [format "${run}_correction_sign = %d" $signs($run)]
}
puts [format "pair_decay_per_cycle = %.6g" $decay]
puts [format "model_decay_per_cycle = %.6g" $model_decay]
puts [format "model_error_pct = %.2f" $model_error]
puts [format "reset_delay_ps = %.3f" [expr {$reset_delay * 1e12}]]
puts [format "count_error = %d" $count_error]
puts [format "correction_sign = %d" $sign]
puts [format "duty_min_pct = %.3f" $duty_min]
puts [format "duty_max_pct = %.3f" $duty_max]
puts [format "power_mw = %.4f" [expr {-$supply_current * $vdd * 1e3}]]
puts [format "settle_fit_amount_ps = %.3f" [expr {$amount * 1e12}]]
puts [format "settle_time_constants = %.3f" $covered]
puts [format "settle_signed_error_ps = %.3f" [expr {$settled * 1e12}]]
puts [format "settle_error_ps = %.3f" [expr {abs($settled) * 1e12}]]
