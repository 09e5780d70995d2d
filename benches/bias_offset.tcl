# Offset of the preset buffer, vfast against its divider tap, over fixed seeds of threshold offsets
source [file join [file dirname [info script]] .. scripts mismatch.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {error "$name is not set"}
    return $::env($name)
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# mean and sample standard deviation
proc statistics {values} {
    set count [llength $values]
    if {$count < 2} {error "need at least two values, got $count"}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# known answers, so that a broken statistic stops the bench
lassign [statistics {1.0 2.0 3.0 6.0}] mean sigma
if {abs($mean - 3.0) > 1e-12 || abs($sigma - sqrt(14.0 / 3.0)) > 1e-12} {error "statistics gives $mean $sigma"}

proc logged_value {log name} {
    if {![regexp -line -- "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no value for $name in the log"
    }
    return $value
}

set folder [setting SIGNOFF_DIR]
set runs [setting SIGNOFF_MISMATCH_RUNS]
set header [read_text [setting SIGNOFF_HEADER]]
if {![regsub -line {^\.option seed=\S+.*$} $header {.option seed=SEED} header]} {error "the header sets no seed"}
set netlist [mismatch::offsets [read_text [setting SIGNOFF_NETLIST]] {sigma_vt_1fin} bias]

set offsets {}
set currents {}
for {set seed 1} {$seed <= $runs} {incr seed} {
    set run [file join $folder seed$seed]
    file mkdir $run
    set handle [open [file join $run deck.sp] w]
    puts $handle "* bias buffer offset, seed $seed"
    puts $handle [string map [list SEED $seed] $header]
    puts $handle $netlist
    # static levels for an operating point, the reference current read by a copy outside the bias
    puts $handle {Vsupply vdd 0 {vdd}
Venable enable 0 {vdd}
Xbias vdd 0 enable nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Vprobe probe 0 {0.48*vdd}
Nprobe probe nbias 0 0 nmos_rvt nfin=2 l=60n
.control
op
let offset = v(vfast) - v(xbias.fast_tap)
let current = -i(vprobe)
print offset
print current
.endc
.end}
    close $handle
    if {[catch {exec sh -c "cd '$run' && exec ngspice -b deck.sp > run.log 2>&1"} message]} {
        error "seed $seed: ngspice failed: $message"
    }
    set log [read_text [file join $run run.log]]
    foreach pattern {{(?m)^\s*(Error|ERROR|Fatal|FATAL)\M} {Timestep too small} {(?m)^\s*error:}} {
        if {[regexp -- $pattern $log line]} {error "seed $seed stopped ($line); see $run/run.log"}
    }
    set offset [logged_value $log offset]
    set current [logged_value $log current]
    # an operating point with the beta multiplier off gives no offset worth reading
    if {$current < 0.2e-6} {error "seed $seed: reference current $current, the core did not start"}
    puts [format "seed %d: offset %.3f mV, reference %.3f uA" $seed [expr {$offset * 1e3}] [expr {$current * 1e6}]]
    lappend offsets [expr {$offset * 1e3}]
    lappend currents [expr {$current * 1e6}]
}

lassign [statistics $offsets] mean sigma
puts "buffer_offset_mean_mv = [format %.3f $mean]"
puts "buffer_offset_sigma_mv = [format %.3f $sigma]"
puts "buffer_offset_mv = [format %.3f [expr {abs($mean) + 3 * $sigma}]]"
puts "buffer_offset_largest_mv = [format %.3f [tcl::mathfunc::max {*}[lmap value $offsets {expr {abs($value)}}]]]"
lassign [statistics $currents] mean sigma
puts "reference_mean_ua = [format %.3f $mean]"
puts "reference_sigma_ua = [format %.3f $sigma]"
