# ratstrobe mismatch bench
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here mismatch.tcl]
source [file join $here mismatch_measure.tcl]
source [file join $here mismatch_deck.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_MISMATCH_RUNS SIGNOFF_SIGMA_VT_1FIN SIGNOFF_CSCALE} {
    if {![info exists env($name)] || $env($name) eq ""} {error "$name is not set"}
}
set header [file normalize $env(SIGNOFF_HEADER)]
set folder [file normalize $env(SIGNOFF_DIR)]
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set runs $env(SIGNOFF_MISMATCH_RUNS)
if {![string is integer -strict $runs] || $runs < 2} {error "SIGNOFF_MISMATCH_RUNS is '$runs', not a count of two or more"}

# TD at the mux inputs in the loop bench's phase-step runs (80.7, 114.3 and 58.8 ps), rounded to the time
# step so that every edge of the pattern sits at the same place on the time grid
set td_by_corner {tt 80e-12 ss 115e-12 ff 60e-12}
if {![dict exists $td_by_corner $corner]} {error "no TD for corner $corner"}
set td [dict get $td_by_corner $corner]

set blocks {bias pfd pump}
set period 500e-12
set codes {0 32 63}
set points [dict create]
foreach {point voltage} {low 0.25 middle 0.375 high 0.50} {
    dict set points $point [format %.5g [expr {$voltage * $vdd / 0.70}]]
}
# Band 3 at trim 1 has the least pump current of the untrimmed settings, so a given charge error costs the
# most phase there.
set band 3
set trim 1
set shunt 1e9
set capacitance [expr {5e-12 * $env(SIGNOFF_CSCALE)}]
set workers 2

# Cycles of the lock pattern as {sel offset}: the feedback offset from the clock edge at two points for each
# reference, the clock (sel low) and clk+TD (sel high), with one select change between them.
set cycles [list [list 0 [expr {$td / 2}]] {0 0} [list 1 [expr {$td / 2}]] [list 1 $td]]
set first_edge 150e-12
set lead 100e-12
set starts {}
for {set k 0} {$k < [llength $cycles]} {incr k} {lappend starts [expr {$first_edge + $k * $period}]}
set windows [lmap start $starts {expr {$start - $lead}}]

# netlists
set handle [open $env(SIGNOFF_NETLIST)]
set netlist_text [read $handle]
close $handle
file mkdir $folder
set mismatch_netlist [file join $folder netlist_mismatch.spice]
set handle [open $mismatch_netlist w]
puts $handle [mismatch_deck::with_offsets $netlist_text sigma_vt_1fin $blocks]
close $handle

set setup [dict create header $header period $period td $td vdd $vdd band $band trim $trim shunt $shunt \
    points $points cycles $cycles starts $starts stop [expr {[lindex $windows end] + $period + 5e-12}] \
    release 80e-12 reset_fall 10e-12 hold_open 20e-12 step 2.5e-12 \
    sweep_first [format %.5g [expr {0.19 * $vdd / 0.70}]] sweep_last [format %.5g [expr {0.56 * $vdd / 0.70}]] sweep_step 0.002]

proc start_run {name text} {
    set run [file join $::folder $name]
    file mkdir $run
    set handle [open [file join $run deck.sp] w]
    puts $handle $text
    close $handle
    set pipe [open "|sh -c {cd '$run' && exec ngspice -b deck.sp > run.log 2>&1}" r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list run_ended $name $pipe]
    dict set ::running $name $pipe
}

proc run_ended {name pipe} {
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set run [file join $::folder $name]
    if {[catch {close $pipe} message]} {
        lappend ::failures "ngspice run $name failed: $message; see $run/run.log"
    } else {
        set handle [open [file join $run run.log]]
        set log [read $handle]
        close $handle
        if {[catch {mismatch_measure::check_log $log} message]} {lappend ::failures "run $name: $message; see $run/run.log"}
    }
    dict unset ::running $name
    incr ::ended
}

# CPU seconds of the ngspice runs, which the kernel adds to this process's children as each is reaped
proc children_cpu {} {
    if {[catch {
        set handle [open /proc/self/stat]
        set text [read $handle]
        close $handle
        lassign [lrange [split [string range $text [expr {[string last ")" $text] + 2}] end]] 13 14] user system
        set seconds [format %.0f [expr {($user + $system) / double([exec getconf CLK_TCK])}]]
    } message]} {return "not read ($message)"}
    return "$seconds s"
}

# Lock errors, up/down ratios and comparator offsets of one seed
proc seed_figures {seed} {
    global folder vdd td codes points cycles windows period shunt capacitance
    set figures [dict create]
    dict for {point voltage} $points {
        set table [mismatch_measure::read_table [file join $folder seed${seed}_$point pattern.txt]]
        set pattern [mismatch_measure::pattern_figures $table $cycles $windows $period $td [expr {$vdd / 2}] $codes $shunt $capacitance]
        dict set figures ratio $point [dict get $pattern ratio]
        dict for {code error} [dict get $pattern errors] {dict set figures error $code $point $error}
        if {$point eq "middle"} {
            set servo_offset [expr {[lindex [mismatch_measure::column $table v(xpump.dump)] 0] - [lindex [mismatch_measure::column $table v(vctl)] 0]}]
        }
    }

    set table [mismatch_measure::read_table [file join $folder seed${seed}_comparators comparators.txt]]
    foreach {comparator threshold edge} {above vhigh rise below vlow fall} {
        dict set figures offset $comparator [mismatch_measure::comparator_offset $table $comparator $threshold [expr {$vdd / 2}] $edge]
    }

    # Both decks must have drawn the same offsets for the bias and the pump. The servo's offset at the middle
    # point tells, since it differs by millivolts from one draw to another.
    set middle [dict get $points middle]
    set swept_offset [expr {[mismatch_measure::value_at [mismatch_measure::column $table v(vctl)] \
        [mismatch_measure::column $table v(xpump.dump)] $middle] - $middle}]
    if {abs($swept_offset - $servo_offset) > 20e-6} {
        error [format "seed %d: the servo's offset is %.4f mV in the lock pattern and %.4f mV in the comparator sweep, so the decks drew different offsets" \
            $seed [expr {$servo_offset * 1e3}] [expr {$swept_offset * 1e3}]]
    }
    return $figures
}

# runs, at most two at once
set started [clock seconds]
set seeds {}
for {set seed 1} {$seed <= $runs} {incr seed} {lappend seeds $seed}
set pending {}
foreach seed $seeds {
    set seed_setup [dict replace $setup seed $seed netlist $mismatch_netlist]
    dict for {point voltage} $points {
        lappend pending seed${seed}_$point [mismatch_deck::pattern [dict replace $seed_setup voltage $voltage]]
    }
    lappend pending seed${seed}_comparators [mismatch_deck::comparators [dict replace $seed_setup voltage [dict get $points middle]]]
}
set running [dict create]
set failures {}
set ended 0
while {[llength $pending] > 0 || [dict size $running] > 0} {
    while {[dict size $running] < $workers && [llength $pending] > 0 && [llength $failures] == 0} {
        set pending [lassign $pending name text]
        start_run $name $text
    }
    if {[dict size $running] == 0} break
    vwait ended
}
if {[llength $failures] > 0} {error [join $failures \n]}
foreach seed $seeds {dict set results $seed [seed_figures $seed]}
set elapsed [expr {[clock seconds] - $started}]

# statistics over the seeds
proc over_seeds {args} {
    lmap seed $::seeds {dict get $::results $seed {*}$args}
}
foreach point [dict keys $points] {
    set ratios [over_seeds ratio $point]
    if {[llength [lsort -unique -real $ratios]] < 2} {error "every seed gives the same ratio at $point: the offsets had no effect"}
}

puts "mismatch bench: PFD, pump and bias at $corner, $runs seeds of delvtrand with sigma_vt_1fin / sqrt(nfin),\
sigma_vt_1fin = [format %g [expr {$env(SIGNOFF_SIGMA_VT_1FIN) * 1e3}]] mV, TD [format %.1f [expr {$td * 1e12}]] ps,\
band $band trim $trim, [format %.0f [expr {1e-6 / $period}]] MHz"
puts [format "%-8s %-7s %8s %10s %10s %10s" code point vctl mean sigma spread]
set spreads [dict create]
foreach code $codes {
    dict for {point voltage} $points {
        set errors [over_seeds error $code $point]
        lassign [mismatch_measure::statistics $errors] mean sigma
        set spread [mismatch_measure::spread $errors]
        dict set spreads "code $code, $point" $spread
        puts [format "%-8s %-7s %8.4f %10.3f %10.3f %10.3f" $code $point $voltage \
            [expr {$mean * 1e12}] [expr {$sigma * 1e12}] [expr {$spread * 1e12}]]
    }
}
lassign [mismatch_measure::worst $spreads] worst_case worst_spread
puts "worst case: $worst_case"
puts [format "static_phase_error_ps = %.3f" [expr {$worst_spread * 1e12}]]

# up/down ratio, as 1 + epsilon
set ratio_errors [dict create]
dict for {point voltage} $points {
    set ratios [over_seeds ratio $point]
    lassign [mismatch_measure::statistics $ratios] mean sigma
    dict set ratio_errors $point [mismatch_measure::spread [lmap ratio $ratios {expr {$ratio - 1}}]]
    puts [format "vctl_${point}_v = %.4f" $voltage]
    puts [format "updown_ratio_mean_$point = %.5f" $mean]
    puts [format "updown_ratio_3sigma_$point = %.5f" [expr {3 * $sigma}]]
}
lassign [mismatch_measure::worst $ratio_errors] worst_point worst_ratio_error
puts "largest up/down error at $worst_point"
puts [format "updown_error_pct = %.3f" [expr {$worst_ratio_error * 100}]]

# comparator offsets at the tracking thresholds
foreach comparator {above below} {
    set offsets [over_seeds offset $comparator]
    lassign [mismatch_measure::statistics $offsets] mean sigma
    puts [format "${comparator}_offset_mean_mv = %.3f" [expr {$mean * 1e3}]]
    puts [format "${comparator}_offset_sigma_mv = %.3f" [expr {$sigma * 1e3}]]
    puts [format "${comparator}_offset_3sigma_mv = %.3f" [expr {[mismatch_measure::spread $offsets] * 1e3}]]
}
puts "PFD and pump runs: $elapsed s of wall time, ngspice CPU time [children_cpu]"

# The strobe's duty over seeds of the line and buffer follows the PFD and pump figures.
