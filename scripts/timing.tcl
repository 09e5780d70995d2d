# ratstrobe timing bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here ngspice.tcl]
source [file join $here blocks_deck.tcl]
source [file join $here blocks_measure.tcl]
source [file join $here blocks_runs.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
file mkdir $folder
set started [clock seconds]
set runs::folder $folder
set runs::workers 2
after 200 runs::poll

set step 2.5e-12
set settle 1e-9
set half [expr {$vdd / 2}]
set timing [blocks::timing_setup $vdd $step]
set fast_period [lindex [dict get $timing runs] 0 1]
set divider [dict create step $step runs [list [list fast $fast_period 5e-9] [list slow 625e-12 7e-9]]]
runs::submit timing [blocks::timing_deck $header $netlist $timing]
runs::submit divider [blocks::divider_deck $header $netlist $divider]

# TD at 2 GHz
runs::await timing
set td [blocks::td [measure::read_table [file join $folder timing td.txt]] $half $settle]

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

# divider at 1.6 and 2.4 GHz
runs::await divider
foreach name {slow fast} {
    set table [measure::read_table [file join $folder divider $name.txt]]
    set time [dict get $table time]
    set ratio($name) [blocks::farthest [blocks::divider_ratios [measure::crossings $time [dict get $table v(clk)] $half rise] \
        [measure::crossings $time [dict get $table v(clk4)] $half rise] $settle] 4.0]
}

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
puts "timing bench took [expr {[clock seconds] - $started}] s"
puts "CPU seconds by run: [join [lmap {name seconds} $runs::cpu {
    expr {$seconds eq "" ? "$name not read" : [format "%s %.1f" $name $seconds]}
}] {, }]"
