# ratstrobe blocks bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here ngspice.tcl]
source [file join $here blocks_deck.tcl]
source [file join $here blocks_measure.tcl]
package require json::write

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER} {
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

# The selector runs at 2.4 GHz with the clock high 8 ps longer than half a period, the input duty error that
# the timing budget allows, and at 2 GHz for TD. sel follows each clk4 rise by about 200 ps.
set timing [dict create step $step release 1e-9 band 0 vctl [format %.6g [expr {0.40 * $vdd / 0.70}]] \
    select_delay 171.37p runs [list [list window $fast_period 8e-12 5e-9] [list td 500e-12 0 3e-9]]]
set divider [dict create step $step runs [list [list fast $fast_period 5e-9] [list slow 625e-12 7e-9]]]

set timing_pipe [ngspice::run $folder timing [blocks::timing_deck $header $netlist $timing]]
set pipe [ngspice::run $folder pump [blocks::pump_deck $header $netlist [dict create vdd $vdd voltages $voltages]]]
set pump_log [ngspice::finish $folder pump $pipe]
set pipe [ngspice::run $folder divider [blocks::divider_deck $header $netlist $divider]]
ngspice::finish $folder divider $pipe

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
set pipe [ngspice::run $folder injection [blocks::injection_deck $header $netlist $injection]]
ngspice::finish $folder injection $pipe
set table [measure::read_table [file join $folder injection injection.txt]]
set time [dict get $table time]
set half [expr {$vdd / 2}]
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
ngspice::finish $folder timing $timing_pipe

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

# divider
set ratios {}
foreach name {slow fast} {
    set table [measure::read_table [file join $folder divider $name.txt]]
    set time [dict get $table time]
    set ratio($name) [blocks::farthest [blocks::divider_ratios [measure::crossings $time [dict get $table v(clk)] $half rise] \
        [measure::crossings $time [dict get $table v(clk4)] $half rise] $settle] 4.0]
}

# parameter table for the phase-domain model
set bias [dict get $results bias]
set parameters [json::write object \
    corner [json::write string $corner] \
    source [json::write string "blocks bench at $corner, schematic with estimated wire loads: TD from the 2 GHz run of the analog top, thresholds and vfast from the bias's operating point with the pump as its load, pump currents from DC sweeps with pgate held at its settled value, injection from the run with ref and fbk on one clock"] \
    vdd $vdd \
    td [format %.6g $td] \
    vfast [format %.6g [dict get $bias vfast]] \
    thresholds [blocks::thresholds_table $bias] \
    pump [blocks::pump_table $currents $voltages] \
    injection [format %.6g [expr {$charge - $standing * $injection_period}]] \
    comment [json::write string [format "injection is the net charge a cycle at band %d, trim %d, vctl %s V less the pump's standing current over a cycle (%.4g A)" \
        $injection_band $injection_trim [lindex $voltages $injection_index] $standing]]]
set handle [open [file join $folder model_parameters.json] w]
puts $handle $parameters
close $handle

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
puts "blocks bench, selector, divider, pump and bias took [expr {[clock seconds] - $started}] s"
