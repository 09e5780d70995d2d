# Strobe duty over fixed mismatch seeds of the line and buffer, at one corner, clock, band and vctl.
# tclsh benches/vcdl_mismatch.tcl HEADER OUTPUT PERIOD BAND VCTL FIRST LAST ?WORKERS?
# HEADER is a corner header as signoff writes it. vctl is held, so a seed's delay moves instead of being
# locked, and the line carries no corrector, so ten periods reach the steady duty.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts mismatch.tcl]

lassign $argv header output period band vctl first last workers
if {$last eq ""} {error "usage: vcdl_mismatch.tcl HEADER OUTPUT PERIOD BAND VCTL FIRST LAST ?WORKERS?"}
if {$workers eq ""} {set workers 1}
# ngspice loads the kit's model through a .spiceinit, which each run folder lacks
if {![info exists env(SPICE_USERINIT_DIR)] || ![file exists [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
    error "SPICE_USERINIT_DIR must name a folder with a .spiceinit"
}
set header [file normalize $header]
file mkdir $output

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Only the line and the buffer get offsets, the bias none. The header's own seed line is dropped, since the
# first .option seed of a deck is the one ngspice uses.
set blocks [mismatch::offsets "[slurp [file join $root circuits vcdl.sp]]\n[slurp [file join $root circuits buffer.sp]]" \
    {{sigma_vt_1fin}} {vcdl_inverter vcdl_input vcdl buffer}]
set bias [slurp [file join $root circuits bias.sp]]
set corner [regsub -all -line {^\.option seed=.*$} [slurp $header] {}]
set b1 [expr {$band >> 1}]
set b0 [expr {$band & 1}]

proc deck {seed} {
    global corner blocks bias period b1 b0 vctl
    return "* duty over mismatch, seed $seed
.option seed=$seed
$corner
$bias
$blocks
.param period=$period
Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0.2n 20p 20p {period/2-20p} {period})
Rclock clock_source clock_pad 50
Nclock1n clock_middle clock_pad 0 0 nmos_rvt nfin=6 l=20n
Nclock1p clock_middle clock_pad vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Nclock2n clk clock_middle 0 0 nmos_rvt nfin=6 l=20n
Nclock2p clk clock_middle vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Cclk clk 0 1f
Xbias vdd_bench 0 vdd_bench nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Vvctl vctl 0 $vctl
Vband1 band1 0 {$b1*vdd}
Vband0 band0 0 {$b0*vdd}
Xline vdd 0 clk vctl nbias band1 band0 line vcdl
Xbuffer vdd 0 line strobe buffer
Cstrobe strobe 0 {10f*cscale}
Ndummyn dummy strobe 0 0 nmos_slvt nfin=2 l=20n
Ndummyp dummy strobe vdd_bench vdd_bench pmos_slvt nfin=2 l=20n
C1 dummy 0 {cwire}
.option rshunt=1e9
.control
let per = $period
let half = @vbench\[dc\] / 2
let tstop = 0.2n + 12 * per
tran 2p \$&tstop 0 2p
if time\[length(time) - 1\] lt tstop - 1p
  echo \"note: the run stopped early, rerun at 1 ps\"
  tran 1p \$&tstop 0 1p
end
* duty over the last four periods, from the strobe's rising and falling crossings
let from = tstop - 5 * per
let rise1 = -1
let rise5 = -1
meas tran rise1 when v(strobe)=\$&half rise=1 td=\$&from
meas tran rise5 when v(strobe)=\$&half rise=5 td=\$&from
let high = 0
let count = 0
while count lt 4
  let tr = -1
  let tf = -1
  let n = count + 1
  meas tran tr when v(strobe)=\$&half rise=\$&n td=\$&from
  meas tran tf when v(strobe)=\$&half fall=1 td=\$&tr
  if (tr gt 0) and (tf gt tr)
    let high = high + tf - tr
  else
    let high = -1e3
  end
  let count = count + 1
end
let duty = high / (rise5 - rise1) * 100
if (rise1 lt 0) or (rise5 le rise1)
  let duty = -1
end
echo \"duty_pct = \$&duty\"
.endc
.end
"
}

# one run a seed, at most workers at once
set running {}
set results {}
proc finish {seed channel} {
    global running results output
    if {[catch {close $channel}]} {}
    set log [slurp [file join $output seed$seed log]]
    set problem ""
    set runs [regexp -all -nocase {timestep too small} $log]
    set reruns [regexp -all {note: the run stopped early} $log]
    if {$runs > $reruns || [regexp -nocase {simulation interrupted|transient solution failed} $log]} {
        set problem "simulation error"
    }
    if {![regexp -line {^duty_pct = (\S+)} $log -> duty]} {set problem "no duty"}
    if {$problem eq "" && ($duty < 0 || $duty > 100)} {set problem "strobe edge lost"}
    if {$problem ne ""} {
        puts "seed $seed: $problem"
        lappend results [list $seed fail]
    } else {
        puts [format "seed %d: duty %.3f %%" $seed $duty]
        lappend results [list $seed $duty]
    }
    set running [lsearch -all -inline -not -exact $running $seed]
}
for {set seed $first} {$seed <= $last} {incr seed} {
    while {[llength $running] >= $workers} {vwait running}
    set directory [file join $output seed$seed]
    file mkdir $directory
    set handle [open [file join $directory deck.sp] w]
    puts $handle [deck $seed]
    close $handle
    set channel [open |[list sh -c "cd '$directory' && exec ngspice -b deck.sp > log 2>&1"] r]
    lappend running $seed
    fileevent $channel readable [list finish $seed $channel]
}
while {[llength $running] > 0} {vwait running}

# statistic, every seed counted
set values {}
set failed 0
foreach result $results {
    if {[lindex $result 1] eq "fail"} {incr failed} else {lappend values [lindex $result 1]}
}
set count [llength $values]
if {$count < 2} {
    puts "duty_seeds_failed = $failed"
    error "fewer than two seeds gave a duty"
}
set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
set square 0.0
foreach value $values {set square [expr {$square + ($value - $mean) ** 2}]}
set sigma [expr {sqrt($square / ($count - 1))}]
puts [format "duty_mean_pct = %.3f" $mean]
puts [format "duty_sigma_pct = %.3f" $sigma]
puts [format "duty_seeds_failed = %d" $failed]
puts [format "duty_error_pct = %.3f" [expr {$failed > 0 ? 100.0 : abs($mean - 50) + 3 * $sigma}]]
