# ratstrobe blocks bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here ngspice.tcl]
source [file join $here blocks_deck.tcl]
source [file join $here blocks_measure.tcl]
source [file join $here blocks_runs.tcl]
source [file join $here mismatch.tcl]
source [file join $here mismatch_measure.tcl]
source [file join $here mismatch_deck.tcl]
package require json::write

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_CSCALE SIGNOFF_MISMATCH_RUNS} {
    if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
}
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set cscale $env(SIGNOFF_CSCALE)
set seeds $env(SIGNOFF_MISMATCH_RUNS)
if {![string is integer -strict $seeds] || $seeds < 2} {error "SIGNOFF_MISMATCH_RUNS is '$seeds', not a count of two or more"}
file mkdir $folder
set started [clock seconds]
set runs::folder $folder
set runs::workers 2
after 200 runs::poll

set step 2.5e-12
set settle 1e-9
set half [expr {$vdd / 2}]
set shunt 1e9
set voltages [lmap voltage {0.25 0.30 0.35 0.40 0.45 0.50} {format %.6g [expr {$voltage * $vdd / 0.70}]}]
set clocks {1.6e9 2.0e9 2.4e9}
set bands {0 1 2 3}
set line_tolerance 5e-12

# Parts that cannot give their figures are listed at the end, after every figure that could be made.
proc attempt {what script} {
    if {[catch {uplevel 1 $script} message]} {
        lappend runs::unmade "$what: $message"
        return 0
    }
    return 1
}

set timing [blocks::timing_setup $vdd $step]

# Comparators and the pump's lock pattern over mismatch, with offsets on every transistor: one deck of the bias
# and the pump a seed for the comparators, and one of the bias, the pump and the PFD a seed and end of the
# control range for the lock pattern, both at the least current.
set handle [open $netlist]
set mismatch_text [mismatch::offsets [read $handle] sigma_vt_1fin {bias pump pfd}]
close $handle
set mismatch_netlist [file join $folder netlist_mismatch.spice]
set handle [open $mismatch_netlist w]
puts $handle $mismatch_text
close $handle
# Each comparator sweep spans 24 mV either side of the nominal threshold, 0.50 and 0.25 V × vdd/0.70, in
# 2 mV steps, and the trips lay within 11 mV of it over the seeds at tt. The nominal thresholds are also the
# ends of the control range, where the lock pattern runs.
set pattern_points [list [lindex $voltages 0] [lindex $voltages end]]
set windows {}
foreach {name level} {above 0.50 below 0.25} {
    set threshold [expr {$level * $vdd / 0.70}]
    dict set windows $name [list [format %.6g [expr {$threshold - 0.024}]] [format %.6g [expr {$threshold + 0.024}]] 0.002]
}
set seed_setup [dict create vdd $vdd windows $windows]

# Bias and pump at DC: band 0 at every trim in one deck, and the other bands at trim 9 in another, from which
# the rest of the table is composed. Every band at every trim took 137 CPU-s at tt as copies in four decks,
# and one deck of all 195 copies took 10 minutes and stopped at the last control point.
set pump_decks [blocks::pump_settings]
dict set pump_decks pump_trims standby 1
# Each runs first as the deck of one pump, swept setting by setting with source stepping alone, which took
# 23, 24 and 41 s for band 0's sixteen trims at tt, ss and ff, with the balance servo left open too, where the
# copies of every setting in one sweep took 37 s at tt, found no operating point at ff in about 200 s for the
# other bands, and with the servo open ran for over 7 minutes at ff. The deck that restarts each setting and
# the copies follow as fallbacks (doc/notes/blocks-pump-dc-decks.md).
dict for {name settings} $pump_decks {
    set pump_setup [dict merge [dict create vdd $vdd voltages $voltages] $settings]
    runs::submit $name [blocks::pump_deck $header $netlist [dict replace $pump_setup stepping source]] 0 \
        [blocks::pump_deck $header $netlist [dict replace $pump_setup restart 1]] \
        [blocks::pump_copies_deck $header $netlist [dict replace $pump_setup stepping source]]
}
runs::submit timing [blocks::timing_deck $header $netlist $timing]
runs::submit startup [blocks::startup_deck $header $netlist [dict create enable 1e-9 vctl [lindex $voltages 2] \
    step 10e-12 largest 100e-12 stop 300e-9]]

# pump and bias at DC, the ratio and the dump's offset over the settings run, the currents over the composed table
set pump_log [join [lmap name [dict keys $pump_decks] {runs::await $name}] \n]
set results [blocks::dc_results $pump_log $voltages [blocks::setting_pairs $pump_decks]]
set bias [dict get $results bias]
set measured [blocks::pump_currents $results]
lassign [blocks::field_range $measured ratio] ratio_min ratio_max
lassign [blocks::field_range $measured offset] offset_min offset_max
set currents [blocks::composed_currents $measured $voltages $blocks::reference_trim]
lassign [blocks::field_range $currents up] up_min up_max
lassign [blocks::field_range $currents down] down_min down_max
set standby [blocks::standby_results $pump_log $voltages]
set capacitance [blocks::loop_capacitance $netlist $cscale]
set leakage [blocks::standby_leakage [dict get $standby standby] $shunt]
set preset_tau [blocks::preset_time_constant [dict get $standby preset] $capacitance]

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
runs::submit injection [blocks::injection_deck $header $netlist $injection]

# The lock pattern's circuit without offsets at both ends of the control range, for the PFD's nodesets
runs::submit pattern_points [blocks::pattern_points_deck $header $netlist [dict create band $injection_band \
    trim $injection_trim points $pattern_points]] 1

# The seeds run with the pump at the least current too, where the lock pattern runs. Their comparators' trips
# at band 0, trim 0 were those at band 3, trim 9 to 0.1 uV for seeds 1 to 4 at tt.
set seed_names {}
for {set seed 1} {$seed <= $seeds} {incr seed} {
    lappend seed_names seed$seed
    # From the top down first: at tt with the four-bit pump three seeds lost their way at a flip from the
    # bottom up and none from the top down.
    set setup [dict merge $seed_setup [dict create seed $seed band $injection_band trim $injection_trim direction reverse]]
    set seed_deck [blocks::seed_deck $header $mismatch_netlist $setup]
    set pattern_indices [dict get $seed_deck middles]
    runs::submit seed$seed [dict get $seed_deck text] 1 \
        [dict get [blocks::seed_deck $header $mismatch_netlist [dict replace $setup direction forward]] text]
}

runs::await timing

# TD at 2 GHz
set table [measure::read_table [file join $folder timing td.txt]]
set time [dict get $table time]
set td [blocks::td $table $half $settle]

# PFD reset and release at 2 GHz
set edges {}
foreach name {up dn} {
    foreach direction {rise fall} {
        dict set edges $name $direction [measure::within [measure::crossings $time [dict get $table v($name)] $half $direction] $settle [lindex $time end]]
    }
}
set reset_delay [measure::mean [measure::shorter_pulses [dict get $edges up rise] [dict get $edges up fall] \
    [dict get $edges dn rise] [dict get $edges dn fall] 500e-12]]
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

# first reference edge after a select change, at 2.4 GHz
set table [measure::read_table [file join $folder timing window.txt]]
set time [dict get $table time]
set select_changes {}
foreach direction {rise fall} {
    foreach crossing [measure::crossings $time [dict get $table v(xselector.select)] $half $direction] {
        lappend select_changes [list $crossing $direction]
    }
}
set shifts [blocks::first_edge_shifts [measure::crossings $time [dict get $table v(clk)] $half rise] \
    [measure::crossings $time [dict get $table v(ref)] $half rise] $select_changes $settle]

# comparators over the seeds
runs::await $seed_names
set seed_offsets {above {} below {}}
# A seed that finds no operating point in any of its decks leaves the lock pattern and the INL unmade, and the
# comparators' offsets come from the other seeds, with the count printed. With the balance servo left open
# seed 11 did so at tt.
set lost_seeds {}
foreach name $seed_names {
    if {[dict get $runs::logs $name] eq ""} {
        lappend lost_seeds $name
        continue
    }
    foreach {comparator threshold direction} {above vhigh rise below vlow fall} {
        set table [blocks::read_sweep [file join $folder $name sweep.txt]]
        dict lappend seed_offsets $comparator [blocks::comparator_offset $table v($comparator) v($threshold) $half $direction]
    }
}
if {[llength $lost_seeds] > 0} {
    lappend runs::unmade "comparator offsets over [expr {$seeds - [llength $lost_seeds]}] of $seeds seeds, since [join $lost_seeds {, }] found no operating point"
}
foreach comparator {above below} {
    if {[llength [lsort -unique -real [dict get $seed_offsets $comparator]]] < 2} {
        error "every seed gives the $comparator comparator the same offset, so the offsets had no effect"
    }
    set offset_spread($comparator) [blocks::spread [dict get $seed_offsets $comparator]]
}

# The lock pattern of each seed at both ends of the control range, from the operating point of the seed's own
# sweep there for the bias and the pump and that without offsets for the PFD and the inputs. TD is this run's,
# on the 2.5 ps grid. A charge tolerance of 2e-17 C moved the up/down error by -0.0046 to +0.0011 and the
# fixed part by -0.17 to +0.08 ps against 1e-18 C, over seeds 2, 7, 13 and 19 at both ends at tt, with about
# half the time steps (556 to 574 against 1087 to 1128).
set pattern [blocks::lock_pattern_setup $td]
set pattern_runs {}
set pattern_failures [lmap name $lost_seeds {string cat "$name: no operating point in any of its decks"}]
runs::await pattern_points
if {[dict get $runs::logs pattern_points] eq ""} {
    lappend pattern_failures "pattern_points: no operating point without offsets"
    set pattern_seeds {}
} else {
    set nominal_points [lmap index {0 1} {mismatch_measure::read_operating_point [file join $folder pattern_points operating_point_$index.txt]}]
    set pattern_seeds $seed_names
}
foreach name $pattern_seeds {
    if {$name in $lost_seeds} continue
    set seed [string range $name 4 end]
    if {[catch {mismatch_measure::raw_points [file join $folder $name sweep.raw] $pattern_indices} operating_points]} {
        lappend pattern_failures "$name: $operating_points"
        continue
    }
    foreach vctl $pattern_points point {low high} operating_point $operating_points nominal $nominal_points {
        set run pattern_${name}_$point
        set nodeset [mismatch_deck::nodesets [blocks::pattern_nodesets $nominal $operating_point]]
        set setup [dict create seed $seed vctl $vctl band $injection_band trim $injection_trim pattern $pattern \
            charge_tolerance 2e-17 largest 10e-12 nodeset $nodeset]
        # A run whose time step falls too small, as 9 of 40 did at ff at the inputs' common fall, runs again
        # with each input falling half a period after it rises, then so with Gear's method.
        set apart [dict replace $setup pattern [dict replace $pattern falls apart]]
        runs::submit $run [blocks::pattern_deck $header $mismatch_netlist $setup] 1 \
            [blocks::pattern_deck $header $mismatch_netlist $apart] \
            [blocks::pattern_deck $header $mismatch_netlist [dict replace $apart method gear]]
        lappend pattern_runs [list $run $seed $point]
    }
}

# injection
runs::await injection
lassign [measure::pump_charge [measure::read_table [file join $folder injection injection.txt]] $half \
    $injection_period 4] charge standing injection_charge
set injection_ps [expr {$charge / $least * 1e12}]

# Line sweeps at six levels from the fast end of the tracking range to the slow end: vhigh, the two
# acceptance thresholds moved inward by the comparators' offsets, where the band overlap is read, two levels
# evenly between those, and vlow. With one level or none between the thresholds, bands whose delay passed a
# clock's targets there showed no sign of it (no band served 2.4 GHz at tt, or any clock at ss).
set inner_high [expr {[dict get $bias vhigh_in] - $offset_spread(above)}]
set inner_low [expr {[dict get $bias vlow_in] + $offset_spread(below)}]
set levels [lmap level [list [dict get $bias vhigh] $inner_high [expr {(2 * $inner_high + $inner_low) / 3}] \
    [expr {($inner_high + 2 * $inner_low) / 3}] $inner_low [dict get $bias vlow]] {format %.6g $level}]
proc clock_name {clock} {return [format %.0f [expr {$clock / 1e8}]]}

# One run a point, a copy of line and buffer at one band, level and clock, from the operating point for 3.5
# periods, read at the third clock rise against the second. The first strobe edge from the operating point
# came 15 to 145 ps late in bands 0 to 2, since the band loads that are switched off start with no charge, and
# the second was within 0.13 ps of the third wherever the line passed the clock (tt, eight-stage line). Each
# band runs its levels from vhigh down at every clock, and the first level that gives no delay at a clock ends
# the band there, so that each clock's table, and the gains read from it at lock, come from runs at that clock
# alone. A level that gave a steady delay at the next faster clock runs for 2.5 periods and is read once, at
# the second clock rise, which took about 0.7 of the time of a run read twice.
set line_periods 3
set line_stop_periods [expr {$line_periods + 0.5}]
set line_once_periods [expr {$line_periods - 0.5}]
set bias_levels [dict create nbias [dict get $bias nbias]]
# Each point runs with source stepping alone for its operating point, 0.2 s against 0.65 s with gmin stepping
# first. Where that finds none it runs again with Sparse in place of KLU, then with gmin stepping first with
# each solver. At ss and ff every band's level next to vhigh found no operating point with KLU either way, and
# Sparse with source stepping alone found it in 1.3 s, so a level whose run fell back once starts with Sparse.
set sparse_levels {}
proc submit_point {run name vctl band clock {supply ""} {periods ""} {tolerant 0}} {
    if {$supply eq ""} {set supply $::vdd}
    if {$periods eq ""} {set periods $::line_stop_periods}
    set period [expr {1.0 / $clock}]
    set setup [dict create period $period vdd $::vdd step $::step stop [expr {$periods * $period + 60e-12}] \
        points [list [list $name $vctl $band $supply]] bias_levels $::bias_levels]
    set decks [blocks::line_decks $::header $::netlist $setup]
    if {$vctl in $::sparse_levels} {set decks [concat [lrange $decks 1 end] [lrange $decks 0 0]]}
    runs::submit $run [lindex $decks 0] $tolerant {*}[lrange $decks 1 end]
}
proc read_line_point {run name period periods {once 0}} {
    set table [measure::read_table [file join $::folder $run line.txt]]
    set time [dict get $table time]
    set clock_rises [measure::crossings $time [dict get $table v(clk_$name)] $::half rise]
    set strobe_rises [measure::crossings $time [dict get $table v(strobe_$name)] $::half rise]
    if {$once} {return [blocks::line_delay_once $clock_rises $strobe_rises $period 1]}
    return [blocks::line_delay $clock_rises $strobe_rises $period $::line_tolerance [expr {$periods - 1}]]
}
# results maps {band clock index} to {delay reason}
set level_results [dict create]
set pending [dict create]
set line_started {}
set descending [lsort -real -decreasing $clocks]
proc submit_ready_levels {} {
    foreach clock $::descending {
        foreach band $::bands {
            for {set index 0} {$index < [llength $::levels]} {incr index} {
                set how [blocks::level_run $::level_results $::line_started $band $clock $index $::descending]
                if {$how ni {full single}} continue
                set name line_b${band}_${index}_[clock_name $clock]
                set once [expr {$how eq "single"}]
                submit_point $name p [lindex $::levels $index] $band $clock "" \
                    [expr {$once ? $::line_once_periods : $::line_stop_periods}]
                lappend ::line_started [list $band $clock $index]
                dict set ::pending $name [list $band $clock $index $once]
            }
        }
    }
}
submit_ready_levels
while {[dict size $pending] > 0} {
    set name [runs::await_any [dict keys $pending]]
    lassign [dict get $pending $name] band clock index once
    dict unset pending $name
    dict set level_results [list $band $clock $index] [read_line_point $name p [expr {1.0 / $clock}] $line_periods $once]
    if {$name in $runs::fell_back && [lindex $levels $index] ni $sparse_levels} {lappend sparse_levels [lindex $levels $index]}
    submit_ready_levels
}

# points maps a clock to a list of {level results} from the fast end, results the {delay reason} of each band
set points [blocks::clock_points $level_results $bands $clocks $levels]

# A band's delay rises steeply toward the level where it stops passing the clock, and a clock's targets can lie
# between two levels there. Each gap between a band's last level that passes and the next runs once more at
# its middle for the bands whose gap it is, at that clock. The other bands take the straight line between
# their levels there, as the model and the figures read them anyway, or null past their last level that
# passes.
set fill_runs {}
foreach clock $clocks {
    foreach fill [blocks::fill_levels [dict get $points $clock]] {
        lassign $fill level filled
        foreach band $filled {
            set name line_fill_b${band}_[clock_name $clock]_[llength $fill_runs]
            submit_point $name p $level $band $clock
            lappend fill_runs [list $name $clock $level $band]
        }
    }
}
runs::await [lmap run $fill_runs {lindex $run 0}]
set filled [dict create]
foreach run $fill_runs {
    lassign $run name clock level band
    dict set filled $clock $level $band [read_line_point $name p [expr {1.0 / $clock}] $line_periods]
}
dict for {clock by_level} $filled {
    set known [dict get $points $clock]
    dict for {level results} $by_level {
        dict lappend points $clock [list $level [lmap band $bands {
            expr {[dict exists $results $band] ? [dict get $results $band] : [blocks::between $known $band $level]}
        }]]
    }
}

set sweeps [dict create]
set line_notes {}
foreach clock $clocks {
    set ordered [lsort -real -decreasing -index 0 [dict get $points $clock]]
    foreach band $bands {
        set delays [lmap point $ordered {lindex $point 1 $band 0}]
        set notes [lmap point $ordered {
            lassign [lindex $point 1 $band] delay reason
            # A run's delay has no reason, and one read between levels says so.
            set note [expr {$delay eq "null" ? "[lindex $point 0] V $reason" : [format "%s V %.1f ps" [lindex $point 0] [expr {$delay * 1e12}]]}]
            if {$delay ne "null" && $reason ne ""} {append note " $reason"}
            set note
        }]
        dict set sweeps $clock $band [list [lreverse [lmap point $ordered {lindex $point 0}]] [lreverse $delays]]
        lappend line_notes "line band $band at [format %.1f [expr {$clock / 1e9}]] GHz: [join $notes {, }]"
    }
}
set figures [blocks::line_figures $sweeps $td $bias [dict create above $offset_spread(above) below $offset_spread(below)]]
foreach problem [dict get $figures problems] {lappend runs::unmade $problem}

proc lock_point {clock code} {
    return [blocks::lock_point $::sweeps [dict get $::figures served] $clock $code $::td $::bias]
}

# Duty and supply at the corners of the range, 1.6 and 2.4 GHz, in the band calibration would pick: the
# strobe's duty at the lock points of codes 0 and 63, and at code 32 line and buffer on a supply of their
# own 10 mV above and below vdd, with the bias, vctl and the clock on vdd. One run a point, 4.5 periods: the
# duty over the last two whole periods of the strobe, and each edge read as the line's, the rise at the
# fourth clock rise and the fall at the third clock fall, the last whose strobe edge the run holds.
set corner_periods 4
set corner_runs {}
foreach clock {1.6e9 2.4e9} {
    if {![attempt "duty and supply at [format %.1f [expr {$clock / 1e9}]] GHz" {
        set corner_points {}
        foreach code {0 63} {
            lassign [lock_point $clock $code] band vctl
            if {$vctl eq "null"} {error "band $band does not hold code $code"}
            lappend corner_points [list code$code $vctl $band $vdd]
        }
        lassign [lock_point $clock 32] band vctl
        if {$vctl eq "null"} {error "band $band does not hold code 32"}
        foreach side {high low} supply [list [expr {$vdd + 0.01}] [expr {$vdd - 0.01}]] {
            lappend corner_points [list supply_$side $vctl $band [format %.6g $supply]]
        }
    }]} continue
    foreach point $corner_points {
        lassign $point name vctl band supply
        set run corner[clock_name $clock]_$name
        submit_point $run $name $vctl $band $clock $supply [expr {$corner_periods + 0.5}] 1
        lappend corner_runs $run $clock $name
    }
}

# bias start-up
runs::await startup
set table [measure::read_table [file join $folder startup startup.txt]]
set startup [blocks::startup_time [dict get $table time] [dict get $table v(bias_enable)] \
    [lmap current [dict get $table i(vprobe)] {expr {-$current}}] $half]

runs::await [lmap {run clock name} $corner_runs {set run}]
set duties {}
set supply_edges {}
foreach {run clock name} $corner_runs {
    if {[dict get $runs::logs $run] eq ""} continue
    set period [expr {1.0 / $clock}]
    set table [measure::read_table [file join $folder $run line.txt]]
    set time [dict get $table time]
    if {[regexp {^code(\d+)$} $name -> code]} {
        attempt "duty at [format %.1f [expr {$clock / 1e9}]] GHz, code $code" {
            dict set duties "$clock $code" [blocks::settled_duty $time [dict get $table v(clk_$name)] \
                [dict get $table v(strobe_$name)] $half $corner_periods]
        }
        continue
    }
    regexp {^supply_(\w+)$} $name -> side
    foreach edge {rise fall} last [list [expr {$corner_periods - 1}] [expr {$corner_periods - 2}]] {
        lassign [blocks::line_delay [measure::crossings $time [dict get $table v(clk_$name)] $half $edge] \
            [measure::crossings $time [dict get $table v(strobe_$name)] $half $edge] $period $line_tolerance $last] delay reason
        if {$delay eq "null"} {
            lappend runs::unmade "supply at [format %.1f [expr {$clock / 1e9}]] GHz, $side: no steady strobe $edge ($reason)"
        } else {
            dict set supply_edges $clock $edge $side $delay
        }
    }
}

# The loop's decay a cycle at a lock point, Icp K / C with the line's gain between the table points around
# it and the mean of the up and down currents at trim 9, nearest the earlier trim 1.
proc decay_at {clock band vctl} {
    lassign [dict get $::sweeps $clock $band] vctls delays
    set gain ""
    foreach v0 [lrange $vctls 0 end-1] v1 [lrange $vctls 1 end] d0 [lrange $delays 0 end-1] d1 [lrange $delays 1 end] {
        if {$d0 ne "null" && $d1 ne "null" && ($vctl - $v0) * ($vctl - $v1) <= 0} {set gain [expr {($d0 - $d1) / ($v1 - $v0)}]}
    }
    if {$gain eq ""} {error "no line gain at $vctl V in band $band"}
    set rows {}
    foreach name {up down} {
        lappend rows [blocks::table_at $::voltages [lmap index [lsearch -all $::voltages *] {dict get $::currents [list $band 9 $index] $name}] $vctl]
    }
    if {"null" in $rows} {error "no pump current at $vctl V"}
    return [expr {[measure::mean $rows] * $gain / $::capacitance}]
}

# The pump's error in the lock pattern over the seeds. Each seed's lock errors at codes 0, 32 and 63 give the
# relative up/down error that makes their bow and the fixed part that moves every code alike, the lock error
# at code 0. pump_ratio_3sigma is the worst |mean| + 3 sigma of the error over the two ends of the range.
runs::await [lmap run $pattern_runs {lindex $run 0}]
set pattern_ratios [dict create]
set pattern_fixed [dict create]
set pattern_charges [dict create]
set pattern_unlocked {}
foreach run $pattern_runs {
    lassign $run name seed point
    if {[dict get $runs::logs $name] eq ""} {
        lappend pattern_failures "$name: the run failed"
        continue
    }
    if {[catch {
        set table [mismatch_measure::read_table [file join $folder $name pattern.txt]]
        set lock [blocks::lock_pattern $table $pattern $half {0 32 63} $shunt $capacitance]
        if {[dict get $lock locked]} {
            blocks::lock_error_parts [dict get $lock errors] [dict get $pattern td]
        } else {
            list [expr {[dict get $lock up] / [dict get $lock down] - 1.0}] ""
        }
    } parts]} {
        lappend pattern_failures "$name: $parts"
        continue
    }
    # A seed whose up current falls as the feedback lags has no lock point at the low codes. Its error is the
    # ratio of the lines' slopes less one, which for a seed that locks is the bow's error to 0.0001 (seed 1
    # at tt), and it has no fixed part.
    lassign $parts error fixed
    dict lappend pattern_ratios $point $error
    if {$fixed eq ""} {
        lappend pattern_unlocked [format "%s (up %.3g uA, down %.3g uA)" $name [expr {[dict get $lock up] * 1e6}] [expr {[dict get $lock down] * 1e6}]]
        continue
    }
    dict lappend pattern_fixed $point $fixed
    dict lappend pattern_charges $point [dict get $lock fixed]
}
if {[llength $pattern_failures] > 0} {
    lappend runs::unmade "pump_ratio_3sigma and inl_ps: [join $pattern_failures {; }]"
    set ratio_3sigma ""
} else {
    if {[llength [lsort -unique -real [concat {*}[dict values $pattern_ratios]]]] < 2} {
        error "every seed gives the pump the same up/down error, so the offsets had no effect"
    }
    lassign [blocks::worst_spread $pattern_ratios] ratio_3sigma ratio_3sigma_point
    if {[llength $pattern_unlocked] > 0} {
        lappend runs::unmade "pump_lock_fixed: no lock point at the low codes for [join $pattern_unlocked {, }], whose up/down error is its lines' slopes"
        set fixed_3sigma ""
    } else {
        lassign [blocks::worst_spread $pattern_fixed] fixed_3sigma fixed_3sigma_point
    }
}

# Noise at ss only, where the jitter rows are, with the kick run. It runs after every other run, since its
# own runs go one at a time outside the bench's two workers.
set noise_parameters {line_white 0 line_flicker 0 pump_current 0 reference 0}
set noise_made 0
set noise_lines {}
set noise_source "The noise parameters are zero: the random-jitter estimate runs at ss only, so no random_jitter_ps is given at $corner."
if {$corner eq "ss"} {
    set noise_source "The noise parameters are zero: the random-jitter estimate did not run, so no random_jitter_ps is given."
    set noise_cpu [runs::process_seconds [pid] 1]
    set noise_made [attempt "noise estimate" {
        source [file join $here noise.tcl]
        lassign [lock_point 1.6e9 32] noise_band noise_vctl
        if {$noise_vctl eq "null"} {error "band $noise_band does not hold code 32 at 1.6 GHz"}
        set estimate [noise::estimate [dict create header $header netlist $netlist folder [file join $folder noise] vdd $vdd \
            vctl $noise_vctl band $noise_band decay [decay_at 1.6e9 $noise_band $noise_vctl] td $td reset_delay $reset_delay \
            kick 1]]
        set noise_parameters [dict get $estimate parameters]
        set noise_lines [split [noise::report $estimate] \n]
        set noise_source [format "The noise parameters come from the estimate of scripts/noise.tcl at 1.6 GHz, code 32, band %d, vctl %.4f V, from charge-kick sensitivities and .noise device sources, an estimate and not a noise simulation." $noise_band $noise_vctl]
    }]
    set noise_cpu [expr {[runs::process_seconds [pid] 1] - $noise_cpu}]
}

# parameter table for the phase-domain model
proc numbers {values} {return [json::write array {*}[lmap value $values {expr {$value eq "null" ? "null" : [format %.6g $value]}}]]}
set line_sweeps {}
foreach clock $clocks {
    set delays [lmap band $bands {numbers [lindex [dict get $sweeps $clock $band] 1]}]
    lappend line_sweeps [json::write object clock_hz $clock vctl [numbers [lindex [dict get $sweeps $clock 0] 0]] \
        delay [json::write array {*}$delays]]
}
set parameters [json::write object \
    corner [json::write string $corner] \
    source [json::write string "blocks bench at $corner, schematic with estimated wire loads. TD, the PFD's reset and release delays and the selector's shifts come from the runs of the analog top, the thresholds, vfast, the standby leakage and the preset from operating points of the bias and pump, the pump currents from DC sweeps with pgate held at its settled value, the injection from the run with ref and fbk on one clock, and the line delays from runs of line and buffer at each clock. The comparator offsets are |mean| + 3 sigma over $seeds seeds of offsets on every transistor of the bias and pump, taken inward, with the pump at band $injection_band, trim $injection_trim. pump_ratio_3sigma is the worst over vctl [join $pattern_points { and }] V, the ends of the control range, of |mean| + 3 sigma over the same seeds, with offsets on the PFD as well, of the code-dependent part of the pump's error in the lock pattern at 2 GHz at band $injection_band, trim $injection_trim, the least current. That part is the relative up/down error that gives the seed's lock errors at codes 0, 32 and 63 their bow from the line through codes 0 and 63, and the fixed part, the lock error at code 0, is kept apart. pfd.dead_zone and selector.sampler_offset are not measured and are zero. $noise_source"] \
    vdd $vdd \
    td [format %.6g $td] \
    capacitance [format %.6g $capacitance] \
    leakage [format %.6g $leakage] \
    vfast [format %.6g [dict get $bias vfast]] \
    preset_time_constant [format %.6g $preset_tau] \
    thresholds [blocks::thresholds_table $bias] \
    comparator_offset [json::write object above [format %.6g [expr {-$offset_spread(above)}]] below [format %.6g $offset_spread(below)]] \
    line [json::write array {*}$line_sweeps] \
    pump [blocks::pump_table $currents $voltages] \
    pump_ratio_3sigma [expr {$ratio_3sigma eq "" ? "null" : [format %.6g $ratio_3sigma]}] \
    pfd [json::write object reset_delay [format %.6g $reset_delay] dead_zone 0 release_delay [format %.6g $release_delay]] \
    injection [format %.6g $injection_charge] \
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
set model_messages {}
set model_started [clock milliseconds]
set model_cpu [runs::process_seconds [pid] 1]
# The model prints each figure as it is made, so those before a failure are kept and the rest are unmade.
attempt "model" {
    if {![file executable $python]} {error "no Python at $python"}
    set failed [catch {exec env PYTHONPATH=[file join $root model] $python -m ratstrobe_model figures $table_path 2>@1} output]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {error "the model printed '$line'"}
            dict set model_figures $name $value
        } elseif {[string trim $line] ne "" && ![string match "child process exited abnormally" $line]} {
            lappend model_messages $line
        }
    }
    if {$failed} {error "the model stopped on $table_path: [lindex $model_messages end]"}
    foreach name {bandwidth_min_mhz bandwidth_max_mhz inl_ps pattern_jitter_ps random_jitter_ps relock_ns} {
        if {![dict exists $model_figures $name]} {error "the model printed no $name"}
    }
}
set model_seconds [expr {([clock milliseconds] - $model_started) / 1000.0}]
set model_cpu [expr {[runs::process_seconds [pid] 1] - $model_cpu}]

# TD again for the model, which the timing bench's rows hold
puts [format "td_ps = %.3f" [expr {$td * 1e12}]]
puts [format "pump_ratio_min = %.5f" $ratio_min]
puts [format "pump_ratio_max = %.5f" $ratio_max]
puts [format "pump lock pattern at band %d, trim %d, TD %.1f ps, vctl %s V" $injection_band $injection_trim \
    [expr {[dict get $pattern td] * 1e12}] [join $pattern_points { and }]]
if {$ratio_3sigma ne ""} {
    puts [format "pump_ratio_3sigma = %.5f" $ratio_3sigma]
    puts [format "pump_ratio_3sigma_vctl_v = %.4f" [lindex $pattern_points [lsearch {low high} $ratio_3sigma_point]]]
    foreach point {low high} {
        lassign [mismatch_measure::statistics [dict get $pattern_ratios $point]] mean sigma
        puts [format "pump_lock_ratio_mean_%s = %.5f" $point $mean]
        puts [format "pump_lock_ratio_sigma_%s = %.5f" $point $sigma]
        if {$fixed_3sigma eq ""} continue
        lassign [mismatch_measure::statistics [dict get $pattern_fixed $point]] mean sigma
        puts [format "pump_lock_fixed_mean_%s_ps = %.4f" $point [expr {$mean * 1e12}]]
        puts [format "pump_lock_fixed_sigma_%s_ps = %.4f" $point [expr {$sigma * 1e12}]]
        puts [format "pump_lock_fixed_charge_%s_as = %.4f" $point [expr {[measure::mean [dict get $pattern_charges $point]] * 1e18}]]
    }
    if {$fixed_3sigma ne ""} {
        puts [format "pump_lock_fixed_ps = %.4f" [expr {$fixed_3sigma * 1e12}]]
        puts [format "pump_lock_fixed_vctl_v = %.4f" [lindex $pattern_points [lsearch {low high} $fixed_3sigma_point]]]
    }
}
puts [format "pump_current_min_ua = %.4f" [expr {min($up_min, $down_min) * 1e6}]]
puts [format "pump_current_max_ua = %.4f" [expr {max($up_max, $down_max) * 1e6}]]
dict for {name worst} [blocks::trim_steps $currents $voltages] {
    lassign $worst value where
    lassign $where band trim index
    puts [format "pump_trim_%s = %.4f" $name $value]
    puts [format "pump trim %s is at band %d, trim %d, vctl %s V" [string map {_ " "} $name] $band $trim [lindex $voltages $index]]
}
puts [format "pump_dump_offset_mv = %.4f" [expr {max(abs($offset_min), abs($offset_max)) * 1e3}]]
puts [format "pump_injection_as = %.4f" [expr {$charge * 1e18}]]
puts [format "pump_injection_ps = %.4f" $injection_ps]
foreach name {vhigh vhigh_in vlow_in vlow vfast} {
    puts [format "bias_%s_v = %.5f" $name [dict get $bias $name]]
}

# line, comparators, duty, supply and bias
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
puts "comparator_offset_seeds = [llength [dict get $seed_offsets above]]"
dict for {point duty} $duties {
    lassign $point clock code
    puts [format "duty_%s_code%d_pct = %.2f" [format %.0f [expr {$clock / 1e6}]] $code $duty]
}
if {[dict size $duties] == 4} {
    puts [format "duty_min_pct = %.2f" [tcl::mathfunc::min {*}[dict values $duties]]]
    puts [format "duty_max_pct = %.2f" [tcl::mathfunc::max {*}[dict values $duties]]]
}
dict for {clock edges} $supply_edges {
    dict for {edge sides} $edges {
        if {[dict size $sides] < 2} continue
        puts [format "supply_%s_%s_ps_per_mv = %.4f" $edge [format %.0f [expr {$clock / 1e6}]] \
            [expr {[blocks::supply_slope $sides 0.01] * 1e9}]]
    }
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
if {[llength $model_messages] > 0} {
    puts "the model's messages:"
    foreach line $model_messages {puts "  $line"}
}
if {[dict size $model_figures] > 0} {
    puts "model figures, from the phase-domain model on this run's table ([format %.1f $model_seconds] s):"
    dict for {name value} $model_figures {
        if {[string match random_jitter* $name] && !$noise_made} continue
        if {[string match inl* $name] && $ratio_3sigma eq ""} continue
        puts "$name = $value"
    }
    if {$noise_made} {puts "random_jitter_ps is an estimate from charge-kick sensitivities and .noise device sources, not a noise simulation"}
}
puts "blocks bench took [expr {[clock seconds] - $started}] s"
set parts [dict create]
dict for {name seconds} $runs::cpu {
    if {$seconds eq ""} continue
    regsub {^(seed|line|corner|pump|pattern)\S*$} $name {\1} part
    dict set parts $part [expr {([dict exists $parts $part] ? [dict get $parts $part] : 0) + $seconds}]
}
if {[info exists noise_cpu]} {dict set parts noise $noise_cpu}
dict set parts model $model_cpu
puts "CPU seconds by part: [join [lmap {part seconds} $parts {format "%s %.1f" $part $seconds}] {, }]"
puts "CPU seconds by run: [join [lmap {name seconds} $runs::cpu {
    expr {$seconds eq "" ? "$name not read" : [format "%s %.1f" $name $seconds]}
}] {, }]"
# The bench ends normally, since signoff reads no figure at all from a bench that exits with an error. The
# rows of the figures not made fail as not measured.
if {[llength $runs::replaced] > 0} {
    puts "runs that failed and ran again as their fallback decks:"
    foreach problem $runs::replaced {puts "  [runs::replaced_note $problem]"}
}
if {[llength $runs::unmade] > 0} {
    puts "figures not made:"
    foreach problem $runs::unmade {puts "  [regsub -all {\s+} $problem { }]"}
}
