# ratstrobe loop bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here ngspice.tcl]
source [file join $here blocks_deck.tcl]
source [file join $here blocks_measure.tcl]
source [file join $here blocks_runs.tcl]
source [file join $here mismatch_deck.tcl]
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
# The pair gives the decay, count, sign, duty and power, and runs 24 ns after the exit. The held runs give the
# settled point from two windows that start 2 ns after the exit. In development runs of 200 to 400 ns at tt and
# ss their reading moved by at most 0.2 ps after the first 40 ns (doc/notes/loop-calibrated-band.md).
set pair_run [setting RATSTROBE_PAIR_RUN 24e-9]
set pair_fit_from 2e-9
set held_run [setting RATSTROBE_HELD_RUN 20e-9]
set held_clocks {bench kit_buffer}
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
    # The current into the line's vctl, which the loop's vctl carries too
    set decks [lmap deck [blocks::line_decks $::header $::netlist $setup] {
        set deck [deck::with_models $deck $::models $::extra_files]
        if {[string first "wrdata line.txt " $deck] < 0} {error "a line deck writes no line.txt"}
        string map {"wrdata line.txt " "wrdata line.txt i(vctl_p) "} $deck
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

# The pump in a lock pattern with vctl held: bias, PFD and pump, fbk TD/2 after each cycle's start, ref at the
# start where the cycle's select is low and TD after it where high, and clkd TD after it.
proc pattern_deck {header netlist setup} {
    dict with setup {}
    set starts [lmap cycle [lsearch -all $selects *] {expr {$first + $cycle * $period}}]
    set text "* ratstrobe loop bench, pump charge in the lock pattern\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".param period=$period\n"
    append text [deck::bench_cells]
    append text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    set high [expr {$period / 2}]
    append text [blocks::pattern_input ref [lmap start $starts select $selects {list [expr {$start + $select * $td}] $high}]]
    append text [blocks::pattern_input fbk [lmap start $starts {list [expr {$start + $td / 2}] $high}]]
    append text [blocks::pattern_input clkd [lmap start $starts {list [expr {$start + $td}] $high}]]
    append text [blocks::top $netlist {bias pfd pump}]
    append text [blocks::synchronisers {above below}]
    append text [deck::logic_step reset 1 0 $release]
    foreach {name level} [concat {pump_enable 1 bias_enable 1 preset 0 search 0} [blocks::setting_bits $band $trim]] {
        append text [deck::logic_level $name $level]
    }
    append text "Vhold vctl 0 $vctl\n.option rshunt=1e9\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step [format %.6g $stop] 0 $step\n"
    append text "wrdata pattern.txt i(vhold) v(ref) v(fbk) v(up) v(dn)\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# Current out of vctl into the line at one point, over its last two periods, less the bench's shunt of vctl
proc line_current {run vctl} {
    return [measure::drawn_current [measure::read_table [file join $::folder $run line.txt]] i(vctl_p) $vctl $::period 2 1e9]
}

# TD from one run of the selector as the loop loads it, beside the band search's points. TD is read from the
# clk mux input to the clkd mux input at the second and third clock rises, which gave it within 0.01 ps of a run
# twice as long at tt. The strobe follows the clock by 32/64 of a nominal 80 ps TD, as the locked loop places it.
set started [clock seconds]
set td_setup [dict create period $period step $sweep_step stop [expr {2 * $period + 200e-12}] \
    strobe_delay [expr {$code / 64.0 * 80e-12}] models $models extra_files $extra_files]
runs::submit td [deck::selector_td $header $netlist [dict replace $td_setup stepping source]] 0 \
    [deck::selector_td $header $netlist $td_setup]
lappend line_runs td

# Band search as calibration makes it: from the fastest band, the first band whose sweep places code 0 at or
# below vhigh_in and code 63 at or above vlow_in, so that neither comparator fires on the acceptance thresholds.
# A code's place lies between two neighbouring points that both passed the clock. The line passes no 2 GHz clock
# at vlow_in in band 0 at tt, so two more points 10 and 20 mV above it find code 63's place there.
set band_voltages [lsort -real -unique [concat $sweep_voltages [lmap offset {0 0.010 0.020} {
    format %.4f [expr {$vlow_in + $offset}]}] [format %.4f $vhigh_in]]]
runs::await td
set td [blocks::td [measure::read_table [file join $folder td td.txt]] [expr {$vdd / 2}] [expr {$period / 2}]]
set target [expr {$period + $code / 64.0 * $td}]
set chosen_band ""
foreach band {0 1 2 3} {
    set voltages($band) {}
    set delays($band) {}
}
foreach band {0 1 2 3} {
    set names {}
    foreach voltage $band_voltages index [lsearch -all $band_voltages *] {
        submit_point sweep_${band}_$index $voltage $band
        lappend names sweep_${band}_$index
    }
    runs::await $names
    set report {}
    set points {}
    foreach voltage $band_voltages index [lsearch -all $band_voltages *] {
        lassign [read_point sweep_${band}_$index] delay text
        lappend report [format "%.4f V %s" $voltage $text]
        lappend points [list $voltage $delay]
        if {$delay eq ""} continue
        lappend voltages($band) $voltage
        lappend delays($band) $delay
    }
    puts "line band $band: [join $report {, }]"
    if {[measure::band_accepted $points $period [expr {$period + 63 / 64.0 * $td}] $vlow_in $vhigh_in]} {
        set chosen_band $band
        break
    }
}
if {$chosen_band eq ""} {
    error "no band holds codes 0 and 63 at [format %.4f $vlow_in] to [format %.4f $vhigh_in] V"
}
puts "band search takes band $chosen_band"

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
set table_voltages [lsort -real -unique [concat $band_voltages $fine_voltages]]

set vctl_lock [interpolate $delays($chosen_band) $voltages($chosen_band) $target]
set below [interpolate $delays($chosen_band) $voltages($chosen_band) [expr {$target + 10e-12}]]
set above [interpolate $delays($chosen_band) $voltages($chosen_band) [expr {$target - 10e-12}]]
set gain [expr {20e-12 / ($above - $below)}]
set vctl_late [expr {$vctl_lock - $error_start / $gain}]
set vctl_early [expr {$vctl_lock + $error_start / $gain}]
puts [format "lock point: band %d, vctl %.4f V, line gain %.2f ns/V, presets %.4f and %.4f V, TD %.1f ps" $chosen_band \
    $vctl_lock [expr {$gain * 1e9}] $vctl_late $vctl_early [expr {$td * 1e12}]]
foreach problem $runs::replaced {puts "run failed and ran again as its fallback deck: [runs::replaced_note $problem]"}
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

proc write_model_table {path run_td reset_delay reset_source {injection 0} {leakage 0} {terms ""}} {
    global corner vdd period sweep_voltages table_voltages voltages delays bias loop_capacitance pump_currents
    if {$terms eq ""} {
        set terms "leakage, comparator offsets, injection, the PFD's dead zone and release, selector shifts and noise not measured here and set to zero"
    }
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
        source [json::write string "loop bench at $corner, schematic: line from its 2 GHz sweep of the band in use, TD from a run of the selector or the loop pair, pump from DC sweeps, thresholds and vfast from the bias's operating point, $reset_source; $terms, and the preset time constant a placeholder"] \
        vdd $vdd \
        td [format %.6g $run_td] \
        capacitance [format %.6g $loop_capacitance] \
        leakage [format %.6g $leakage] \
        vfast [format %.6g [dict get $bias vfast]] \
        preset_time_constant 1e-07 \
        thresholds [blocks::thresholds_table $bias] \
        comparator_offset [json::write object above 0 below 0] \
        line [json::write array [json::write object clock_hz [format %.6g [expr {1.0 / $period}]] \
            vctl [blocks::json_numbers $table_voltages] delay [json::write array {*}$line_delays]]] \
        pump [blocks::pump_table $pump_currents $sweep_voltages] \
        pump_ratio_3sigma null \
        pfd [json::write object reset_delay [format %.6g $reset_delay] dead_zone 0 release_delay 0] \
        injection [format %.6g $injection] \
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

# The pump's charge a cycle for the model's settled offset, with bias, PFD and pump and vctl held at the lock
# point: one run with ref, fbk and clkd on one clock, as the blocks bench's injection run, and one in the lock
# pattern of code 32, where fbk lies midway between ref's two places. Both run at the pair's band and trim and
# at the pump's least current at the lock point. The line's share of vctl's current comes from its runs beside
# the lock point.
set least ""
foreach pump_band {0 1 2 3} {
    foreach pump_trim $blocks::trims {
        set means [lmap index [lsearch -all $sweep_voltages *] {
            set value [dict get $pump_currents [list $pump_band $pump_trim $index]]
            expr {([dict get $value up] + [dict get $value down]) / 2}
        }]
        set current [interpolate $sweep_voltages $means $vctl_lock]
        if {$least eq "" || $current < $least} {
            set least $current
            set least_setting [list $pump_band $pump_trim]
        }
    }
}
set charge_settings [dict create pair [list $chosen_band $trim] least $least_setting]
set pattern_selects {0 0 0 0 0 0 1 1 1 1}
set pattern_first 0.5e-9
set pattern_windows [lmap select [lrange $pattern_selects 2 end] cycle [lrange [lsearch -all $pattern_selects *] 2 end] {
    list [expr {$pattern_first + $cycle * $period - 100e-12}] $select
}]
set names {}
dict for {name setting} $charge_settings {
    lassign $setting pump_band pump_trim
    set charge_setup [dict create period $period release 0.3e-9 band $pump_band trim $pump_trim \
        vctl [format %.6g $vctl_lock] step 1e-12]
    runs::submit ${name}_charge [deck::with_models [blocks::injection_deck $header $netlist \
        [dict replace $charge_setup stop 3.5e-9]] $models $extra_files]
    runs::submit ${name}_pattern [deck::with_models [pattern_deck $header $netlist [dict merge $charge_setup \
        [dict create td $td first $pattern_first selects $pattern_selects \
        stop [expr {[lindex $pattern_windows end 0] + $period + 10e-12}]]]] $models $extra_files]
    lappend names ${name}_charge ${name}_pattern
}
runs::await $names
set line_leakage [interpolate $fine_voltages [lmap run {fine_0 fine_1} voltage $fine_voltages {line_current $run $voltage}] $vctl_lock]
dict for {name setting} $charge_settings {
    lassign [measure::pump_charge [measure::read_table [file join $folder ${name}_charge injection.txt]] \
        [expr {$vdd / 2}] $period 4] charge standing injection skew
    lassign [measure::pattern_charge [measure::read_table [file join $folder ${name}_pattern pattern.txt]] \
        [expr {$vdd / 2}] $period $pattern_windows] low high offset
    lassign [measure::pattern_terms $charge $low $high $offset $td] current lock_charge difference
    lassign $setting pump_band pump_trim
    set table_ratio [expr {[interpolate $sweep_voltages [lmap index [lsearch -all $sweep_voltages *] {
        dict get $pump_currents [list $pump_band $pump_trim $index] up}] $vctl_lock] /
        [interpolate $sweep_voltages [lmap index [lsearch -all $sweep_voltages *] {
        dict get $pump_currents [list $pump_band $pump_trim $index] down}] $vctl_lock]}]
    # The loop's vctl carries the pump's standing current, the bench's shunt among it, and the line's gates.
    dict set charges $name [dict create injection $injection leakage [expr {-$standing + $line_leakage}] skew $skew \
        current $current lock_charge $lock_charge difference $difference \
        ratio [expr {($current + $difference / 2) / ($current - $difference / 2)}] table_ratio $table_ratio]
}
set seconds [lmap name $names {expr {[dict exists $runs::cpu $name] ? [dict get $runs::cpu $name] : ""}}]
puts [format "pump charge runs at vctl %.4f V, band %d trim %d and band %d trim %d: %s" $vctl_lock \
    {*}[dict get $charge_settings pair] {*}$least_setting \
    [expr {"" in $seconds ? "CPU not read for every run" : [format "%.1f CPU-s" [tcl::mathop::+ {*}$seconds]]}]]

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
# A run whose operating point fails is made once more with source stepping alone: at ff, with the pmos beside
# the pump's sink switches, the early run's operating point failed with gmin stepping first and was found
# with source stepping alone.
proc finish_loop_run {name title setup pipe} {
    if {![catch {finish_ngspice $name $pipe} log]} {return $log}
    if {[string match "*op failed*" $log] || [string match "*operating point could not*" $log]} {
        puts "$title found no operating point; made again with source stepping alone"
        set options [string trim "[dict get $setup options] gminsteps=0"]
    } elseif {[string match "*Timestep too small*" $log]} {
        puts "$title stopped with a time step too small at default tolerances; made again with chgtol=1e-16"
        set options chgtol=1e-16
    } else {
        error $log
    }
    set pipe [run_ngspice $name [deck::loop "ratstrobe $title" $::header $::netlist $::root [dict replace $setup options $options]]]
    return [finish_ngspice $name $pipe]
}

# Rising edges of a loop run's recorded nodes, and the falls of the strobe and the pump's switches
proc loop_edges {table} {
    set time [dict get $table time]
    set level [expr {$::vdd / 2}]
    return [dict create \
        clock [measure::crossings $time [dict get $table v(clk)] $level rise] \
        ref [measure::crossings $time [dict get $table v(xdll.ref)] $level rise] \
        fbk [measure::crossings $time [dict get $table v(xdll.fbk)] $level rise] \
        mux [measure::crossings $time [dict get $table v(xdll.xselector.clk_mux)] $level rise] \
        delayed [measure::crossings $time [dict get $table v(xdll.xselector.clkd_mux)] $level rise] \
        strobe [measure::crossings $time [dict get $table v(strobe)] $level rise] \
        strobe_falls [measure::crossings $time [dict get $table v(strobe)] $level fall] \
        up [measure::crossings $time [dict get $table v(xdll.up)] $level rise] \
        up_falls [measure::crossings $time [dict get $table v(xdll.up)] $level fall] \
        down [measure::crossings $time [dict get $table v(xdll.dn)] $level rise] \
        down_falls [measure::crossings $time [dict get $table v(xdll.dn)] $level fall]]
}

# Hold study: loop runs started at given offsets from the sweep's lock point, in ps, two at once, for the pair's
# length, to show where the loop holds. Each run's mean error over whole modulator patterns at the start and at
# the end, and the zero of the charge windows over all runs, are printed.
if {[setting RATSTROBE_STUDY ""] eq "hold"} {
    set starts [setting RATSTROBE_HOLD_STARTS ""]
    if {[llength $starts] != 2} {error "RATSTROBE_HOLD_STARTS gives [llength $starts] start offsets, not two"}
    set names {}
    set pipes {}
    foreach start $starts {
        set name hold_[regsub -all {[.-]} [format %g $start] _]
        set hold_setup($name) [dict replace $setup vctl_start [expr {$vctl_lock - $start * 1e-12 / $gain}]]
        lappend pipes [run_ngspice $name [deck::loop "ratstrobe hold study from $start ps" $header $netlist $root $hold_setup($name)]]
        lappend names $name
    }
    foreach name $names pipe $pipes {finish_loop_run $name "hold study run $name" $hold_setup($name) $pipe}
    set windows {}
    set paths {}
    foreach name $names start $starts {
        set table [measure::read_table [file join $folder $name edges.txt]]
        set time [dict get $table time]
        set edge [loop_edges $table]
        set from [expr {$exit_time + $pair_fit_from}]
        set run_errors [measure::placement_errors [dict get $edge clock] [dict get $edge strobe] [expr {$period + $code / 64.0 * $td}]]
        set first [measure::mean [measure::errors_between $run_errors $from [expr {$from + 16 * 8 * $period}]]]
        set last [measure::mean [measure::errors_between $run_errors [expr {$stop - 16 * 8 * $period}] $stop]]
        dict with edge {
            lappend paths [lindex [measure::path_offset $clock $mux $delayed $ref $strobe $fbk $td $period $from $stop] 0]
            set run_windows [measure::charge_windows $clock $ref $fbk $time [dict get $table v(xdll.vctl)] \
                $loop_capacitance $period 16 $from $stop]
        }
        foreach window $run_windows {
            lappend windows $window
            puts [format "charge window, start %s ps: %.1f ns, feedback %.3f ps after the reference, %.3f aC a cycle" $start \
                {*}[lmap value $window scale {1e9 1e12 1e18} {expr {$value * $scale}}]]
        }
        puts [format "hold from %s ps: mean error %.3f ps over the first 128 cycles from %.0f ns after the exit, %.3f ps over the last 128" \
            $start [expr {$first * 1e12}] [expr {$pair_fit_from * 1e9}] [expr {$last * 1e12}]]
    }
    # Runs that start on one side of the settled point give windows on one side of zero charge, which the line
    # would only extend, so that reading is then left out and said so.
    if {[catch {measure::zero_charge $windows} line]} {
        puts [format "hold study: path offset %.4f ps, zero of the charge not read (%s)" [expr {[measure::mean $paths] * 1e12}] $line]
    } else {
        lassign $line zero - slope residual
        puts [format "hold study: path offset %.4f ps, zero of the charge %.4f ps, settled %.4f ps, slope %.4f uA, residual %.3f aC" \
            [expr {[measure::mean $paths] * 1e12}] [expr {$zero * 1e12}] [expr {([measure::mean $paths] + $zero) * 1e12}] \
            [expr {$slope * 1e6}] [expr {$residual * 1e18}]]
    }
    exit 0
}

# The held runs beside the pair: vctl held at the sweep's lock point, so that the loop stays open while the
# pump's servo settles with the PFD's pulses, one on the bench clock and one on the kit-sized clock buffer.
set started [clock seconds]
foreach run {late early} preset [list $vctl_late $vctl_early] {
    set run_setup($run) [dict replace $setup vctl_start $preset]
}
foreach clock $held_clocks {
    set run_setup(held_$clock) [dict replace $setup hold [format %.6g $vctl_lock] clock $clock \
        stop [expr {$exit_time + $held_run}]]
}
# Two runs at a time, the pair and then the held runs, since four at once slowed the other benches' runs in CI.
foreach runs [list {late early} [lmap clock $held_clocks {string cat held_$clock}]] {
    set pipes {}
    foreach run $runs {
        lappend pipes [run_ngspice $run [deck::loop "ratstrobe loop bench, $run run" $header $netlist $root $run_setup($run)]]
    }
    foreach run $runs pipe $pipes {
        set log($run) [finish_loop_run $run "$run run" $run_setup($run) $pipe]
    }
}
puts "loop pair and held runs took [expr {[clock seconds] - $started}] s"

# figures of each run
set td_samples {}
foreach run {late early} {
    set tables($run) [measure::read_table [file join $folder $run edges.txt]]
    set edges($run) [loop_edges $tables($run)]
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

# decay from the pair
set pairs [lmap pair [measure::pair_errors $errors(late) $errors(early) $period] {
    if {[lindex $pair 0] < $exit_time + $pair_fit_from || [lindex $pair 0] > $stop} continue
    set pair
}]
set decay [measure::pair_decay $pairs $period]

# The model on the same step, with this pair's TD and reset delay
write_model_table $model_table $run_td $reset_delay "the PFD's reset delay from the shorter pulse of each pair in the loop pair"
set model_output [run_model [list decay $model_table --clock [expr {1.0 / $period}] --band $chosen_band --trim $trim \
    --code $code --error $error_start --cycles [expr {int(round($pair_run / $period))}]]]
set model_decay [ngspice::logged_value $model_output decay_per_cycle]
set model_error [expr {100.0 * abs($model_decay - $decay) / $decay}]

# The selector's paths and the PFD's skew, read over both runs of the pair from 2 ns after the exit
set path_from [expr {$exit_time + $pair_fit_from}]
set path_offsets {}
array set path_parts {0 {} 1 {} feedback {}}
set pfd_skews {}
set phase_deviations {}
set charge_windows {}
foreach run {late early} {
    set time [dict get $tables($run) time]
    dict with edges($run) {
        lassign [measure::path_offset $clock $mux $delayed $ref $strobe $fbk $run_td $period $path_from $stop] \
            run_path reference_path feedback_path
        lappend path_offsets $run_path
        lappend path_parts(feedback) $feedback_path
        foreach pair [measure::reference_delays $clock $mux $delayed $ref $run_td $period $path_from $stop] {
            lappend path_parts([lindex $pair 1]) [lindex $pair 0]
        }
        lappend pfd_skews [measure::pfd_skew $ref $fbk $up $down $period $path_from $stop]
        lappend phase_deviations [measure::phase_periods $clock $period $path_from $stop]
        # The modulator's pattern at code 32 lasts 16 clock cycles.
        foreach window [measure::charge_windows $clock $ref $fbk $time [dict get $tables($run) v(xdll.vctl)] $loop_capacitance \
            $period 16 $path_from $stop] {
            lappend charge_windows $window
            puts [format "charge window, $run run: %.1f ns, feedback %.3f ps after the reference, %.3f aC a cycle" \
                {*}[lmap value $window scale {1e9 1e12 1e18} {expr {$value * $scale}}]]
        }
    }
}
set path_offset [measure::mean $path_offsets]
foreach part {0 1 feedback} {set path_part($part) [measure::mean $path_parts($part)]}
lassign [measure::zero_charge $charge_windows] zero_offset zero_intercept zero_slope zero_residual
set pfd_skew [measure::mean $pfd_skews]
set zero_settled [expr {$path_offset + $zero_offset}]

# The held runs: over windows of 16 cycles from 2 ns after the exit, the strobe's error less the charge a cycle
# into vctl over the pump's current in the lock pattern, the mean of the later half being the settled point.
# A run whose later half lies more than 0.3 ps from its earlier half has not settled and gives no settled point,
# and then neither do the lock rows.
set held_drift_allowed 0.3e-12
set held_charge_scale 1e-12
set settled_clocks {}
foreach clock $held_clocks {
    set table [measure::read_table [file join $folder held_$clock edges.txt]]
    set time [dict get $table time]
    set windows [measure::held_windows \
        [measure::crossings $time [dict get $table v(clk)] [expr {$vdd / 2}] rise] \
        [measure::crossings $time [dict get $table v(strobe)] [expr {$vdd / 2}] rise] \
        $time [lmap value [dict get $table v(held_charge)] {expr {$value * $held_charge_scale}}] $run_target $period 16 \
        [expr {$exit_time + $pair_fit_from}] [dict get $run_setup(held_$clock) stop]]
    foreach window $windows {
        puts [format "held window, $clock clock: %.1f ns, error %.3f ps, %.3f aC a cycle" \
            {*}[lmap value $window scale {1e9 1e12 1e18} {expr {$value * $scale}}]]
    }
    lassign [measure::held_settled $windows [dict get $charges pair current]] held_settled($clock) held_drift($clock)
    if {abs($held_drift($clock)) > $held_drift_allowed} {
        puts [format "held run on the %s clock: its later half lies %.3f ps from its earlier half, so it gives no settled point" \
            $clock [expr {$held_drift($clock) * 1e12}]]
    } else {
        lappend settled_clocks $clock
    }
}
set lock_read [expr {[llength $settled_clocks] == [llength $held_clocks]}]
if {$lock_read} {
    lassign [measure::worse_reading [lmap clock $held_clocks {set held_settled($clock)}]] lock_settled lock_reading
}
set phase_deviations [lmap phase {0 1 2 3} {measure::mean [lmap run $phase_deviations {lindex $run $phase}]}]
set clock_kick [expr {[tcl::mathfunc::max {*}$phase_deviations] - [tcl::mathfunc::min {*}$phase_deviations]}]

# The model's settled offset at 2 GHz and code 32 in the pair's band and trim, and with the pump at its least
# current there, each from its own runs of the pump's charge. The model's pump carries the table's currents
# with the up current scaled to the lock pattern's ratio, and its injection is the charge with ref and fbk
# together less what that ratio gives over the reset pulses, which the model adds itself. The selector's path
# offset moves the placement by itself. Values go after an equals sign, since the model's parser takes a
# negative number in exponent form, such as -9.4e-13, for an option.
dict for {name setting} $charge_settings {
    set terms [dict get $charges $name]
    set offset_table [file join $folder model_offset_$name.json]
    lassign $setting pump_band pump_trim
    write_model_table $offset_table $run_td $reset_delay "the PFD's reset delay from the loop pair" \
        [expr {[dict get $terms injection] - [dict get $terms difference] * $reset_delay}] [dict get $terms leakage] \
        [format "injection from the run with ref and fbk on one clock at band %d, trim %d and vctl %.4f V less the up/down difference of the lock pattern over the reset pulses, leakage the pump's standing current there with the bench's shunt of vctl and the line's current from its runs beside the lock point, comparator offsets, the PFD's dead zone and release, selector shifts and noise not measured here and set to zero" $pump_band $pump_trim $vctl_lock]
    set arguments [list offset $offset_table --clock [expr {1.0 / $period}] --band $chosen_band --trim $trim --code $code \
        --pump-band $pump_band --pump-trim $pump_trim \
        --up-scale=[format %.8g [expr {[dict get $terms ratio] / [dict get $terms table_ratio]}]] \
        --path-offset=[format %.6g $path_offset]]
    set offset_output($name) [run_model $arguments]
}
set model_offset [expr {[ngspice::logged_value $offset_output(pair) offset_ps] * 1e-12}]
set model_offset_least [expr {[ngspice::logged_value $offset_output(least) offset_ps] * 1e-12}]

set described "every block on transistors"
if {[llength [dict keys $models]] > 0} {set described "stand-ins for [join [dict keys $models] {, }], every other block on transistors"}
puts "loop pair: $described, [format %.0f [expr {$pair_run * 1e9}]] ns after the exit from [format %.0f [expr {$error_start * 1e12}]] ps either side of the sweep's lock point, fitted from [format %.0f [expr {$pair_fit_from * 1e9}]] ns after the exit"
puts "held runs: $described, vctl held at the sweep's lock point for [format %.0f [expr {$held_run * 1e9}]] ns after the exit, on the [join $held_clocks { and }] clocks"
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
foreach clock $held_clocks {
    puts [format "held_${clock}_drift_ps = %.3f" [expr {$held_drift($clock) * 1e12}]]
    if {$clock ni $settled_clocks} continue
    puts [format "held_${clock}_signed_error_ps = %.3f" [expr {$held_settled($clock) * 1e12}]]
}
if {"kit_buffer" in $settled_clocks} {
    puts [format "held_kit_buffer_error_ps = %.3f" [expr {abs($held_settled(kit_buffer)) * 1e12}]]
}
if {$lock_read} {
    puts "settled point for the lock rows from the held run on the [lindex $held_clocks $lock_reading] clock"
    puts [format "settle_signed_error_ps = %.3f" [expr {$lock_settled * 1e12}]]
    puts [format "settle_error_ps = %.3f" [expr {abs($lock_settled) * 1e12}]]
} else {
    puts "no settled point for the lock rows: a held run did not settle"
}
dict for {name setting} $charge_settings {
    set terms [dict get $charges $name]
    set prefix [expr {$name eq "pair" ? "pump" : "least_pump"}]
    if {$name eq "least"} {
        puts [format "least_pump_band = %d" [lindex $setting 0]]
        puts [format "least_pump_trim = %d" [lindex $setting 1]]
    }
    puts [format "${prefix}_current_ua = %.4f" [expr {[dict get $terms current] * 1e6}]]
    puts [format "${prefix}_injection_as = %.4f" [expr {[dict get $terms injection] * 1e18}]]
    puts [format "${prefix}_lock_charge_as = %.4f" [expr {[dict get $terms lock_charge] * 1e18}]]
    puts [format "${prefix}_lock_ratio_pct = %.4f" [expr {100.0 * ([dict get $terms ratio] - 1)}]]
    puts [format "${prefix}_table_ratio_pct = %.4f" [expr {100.0 * ([dict get $terms table_ratio] - 1)}]]
    puts [format "${prefix}_pfd_skew_ps = %.4f" [expr {[dict get $terms skew] * 1e12}]]
    puts [format "${prefix}_vctl_leakage_na = %.4f" [expr {[dict get $terms leakage] * 1e9}]]
}
puts [format "line_vctl_current_na = %.4f" [expr {$line_leakage * 1e9}]]
puts [format "path_offset_ps = %.4f" [expr {$path_offset * 1e12}]]
puts [format "path_reference_low_ps = %.4f" [expr {$path_part(0) * 1e12}]]
puts [format "path_reference_high_ps = %.4f" [expr {$path_part(1) * 1e12}]]
puts [format "path_feedback_ps = %.4f" [expr {$path_part(feedback) * 1e12}]]
puts [format "pfd_skew_ps = %.4f" [expr {$pfd_skew * 1e12}]]
puts [format "pair_zero_charge_offset_ps = %.4f" [expr {$zero_offset * 1e12}]]
puts [format "pair_zero_charge_current_ua = %.4f" [expr {$zero_slope * 1e6}]]
puts [format "pair_zero_charge_residual_as = %.4f" [expr {$zero_residual * 1e18}]]
puts [format "settle_zero_charge_ps = %.4f" [expr {$zero_settled * 1e12}]]
puts [format "clock_phase_pp_ps = %.4f" [expr {$clock_kick * 1e12}]]
foreach part {injection leakage ratio path loop} {
    puts [format "model_offset_${part}_ps = %.4f" [ngspice::logged_value $offset_output(pair) offset_${part}_ps]]
}
puts [format "model_offset_ps = %.4f" [expr {$model_offset * 1e12}]]
if {$lock_read} {
    puts [format "model_offset_difference_ps = %.4f" [expr {abs($model_offset - $lock_settled) * 1e12}]]
}
puts [format "model_offset_least_ps = %.4f" [expr {$model_offset_least * 1e12}]]
