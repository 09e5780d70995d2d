# Strobe duty over fixed mismatch seeds of the line and buffer, at one corner, clock, band and vctl.
# tclsh benches/vcdl_mismatch.tcl HEADER OUTPUT PERIOD BAND VCTL CURRENT START FIRST LAST ?WORKERS? ?STEP?
# HEADER is a corner header as signoff writes it, CURRENT the bias current of that corner (from its
# bench), START the corrector's settled level less vdd at the same point without mismatch (from the
# vcdl bench), FIRST and LAST the seeds, STEP the largest time step (2p unless given; ff at 2.4 GHz
# stops at 2p). vctl is held, so a seed's delay moves instead of being locked.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts mismatch.tcl]

lassign $argv header output period band vctl current start first last workers step
if {$last eq ""} {error "usage: vcdl_mismatch.tcl HEADER OUTPUT PERIOD BAND VCTL CURRENT START FIRST LAST ?WORKERS? ?STEP?"}
if {$workers eq ""} {set workers 1}
if {$step eq ""} {set step 2p}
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

# Only the line and the buffer get offsets. The header's own seed line is dropped, since the first
# .option seed of a deck is the one ngspice uses.
set blocks [mismatch::offsets "[slurp [file join $root circuits vcdl.sp]]\n[slurp [file join $root circuits buffer.sp]]" \
    {{sigma_vt_1fin}} {vcdl_stage vcdl_restore vcdl buffer}]
set corner [regsub -all -line {^\.option seed=.*$} [slurp $header] {}]
set b1 [expr {$band >> 1}]
set b0 [expr {$band & 1}]

proc deck {seed} {
    global corner blocks period b1 b0 vctl current start step
    return "* duty over mismatch, seed $seed
.option seed=$seed
$corner
$blocks
.param period=$period
Vbench vdd_bench 0 {vdd}
Vsupply vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})
Rclock clock_source clock_pad 50
Nclock1n clock_middle clock_pad 0 0 nmos_rvt nfin=6 l=20n
Nclock1p clock_middle clock_pad vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Nclock2n clk clock_middle 0 0 nmos_rvt nfin=6 l=20n
Nclock2p clk clock_middle vdd_bench vdd_bench pmos_rvt nfin=6 l=20n
Cselector clk 0 {1f*cscale}
* the bias's nbias diode, fed with the corner's reference current through a cascode
Ireference vdd_bench reference_top $current
Ncascode nbias cascode_gate reference_top vdd_bench pmos_rvt nfin=2 l=60n
Vcascode cascode_gate 0 {vdd/3}
Nnbias nbias nbias 0 0 nmos_rvt nfin=2 l=60n
Cnbias nbias 0 {0.5p*cscale}
Vvctl vctl 0 $vctl
Vband1 band1 0 {$b1*vdd}
Vband0 band0 0 {$b0*vdd}
Xline vdd 0 clk vctl nbias band1 band0 line vcdl
Xbuffer vdd 0 line nbias strobe buffer
Cstrobe strobe 0 {10f*cscale}
Ndummyn dummy strobe 0 0 nmos_slvt nfin=2 l=20n
Ndummyp dummy strobe vdd vdd pmos_slvt nfin=2 l=20n
C1 clock_pad 0 {cwire}
C2 clock_middle 0 {cwire}
C3 dummy 0 {cwire}
C4 line 0 {cwire}
C5 reference_top 0 {cwire}
* the corrector's capacitor starts at its level without mismatch, relative to vdd
.ic v(nbias)={0.3251+(vdd-0.665)*0.223} v(xbuffer.vcorrect)=$start
.control
let per = $period
let half = @vbench\[dc\] / 2
tran $step 55n 0 $step uic
if time\[length(time) - 1\] lt 54.9n
  echo \"note: the run stopped early, rerun at 1 ps\"
  tran 1p 55n 0 1p uic
end
* duty over two windows of ten periods, which must agree for the corrector to count as settled
let late = 0
while late lt 2
  let from = 55n - (23 - 11 * late) * per - per / 4
  let rise1 = -1
  let rise2 = -1
  let fall = -1
  meas tran rise1 when v(strobe)=\$&half rise=1 td=\$&from
  meas tran rise2 when v(strobe)=\$&half rise=11 td=\$&from
  let high = 0
  let count = 0
  while count lt 10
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
  let duty = high / (rise2 - rise1) * 100
  if (rise1 lt 0) or (rise2 le rise1)
    let duty = -1
  end
  if late eq 0
    let early_duty = duty
  end
  let late = late + 1
end
* the line's own duty and the corrector's swing over the late window, to tell the two apart
let lrise1 = -1
let lfall = -1
let lrise2 = -1
meas tran lrise1 when v(line)=\$&half rise=1 td=\$&from
meas tran lfall when v(line)=\$&half fall=1 td=\$&lrise1
meas tran lrise2 when v(line)=\$&half rise=1 td=\$&lfall
let line_duty = (lfall - lrise1) / (lrise2 - lrise1) * 100
let vlow = 0
let vhigh = 0
meas tran vlow min v(xbuffer.vcorrect) from=\$&from to=55n
meas tran vhigh max v(xbuffer.vcorrect) from=\$&from to=55n
echo \"line_duty_pct = \$&line_duty\"
echo \"vcorrect_range = \$&vlow \$&vhigh\"
let tclk = -1
meas tran tclk when v(clk)=\$&half rise=1 td=50n
let tstrobe = -1
meas tran tstrobe when v(strobe)=\$&half rise=1 td=\$&tclk
echo \"duty_early_pct = \$&early_duty\"
echo \"duty_pct = \$&duty\"
echo \"phase_ps = \$&tstrobe \$&tclk\"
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
    if {![regexp -line {^duty_early_pct = (\S+)} $log -> early]} {set problem "no duty"}
    if {$problem eq "" && ($duty < 0 || $early < 0)} {set problem "strobe edge lost (duty $early then $duty)"}
    if {$problem eq "" && abs($duty - $early) > 0.3} {set problem "corrector not settled ($early then $duty)"}
    set extra ""
    if {[regexp -line {^line_duty_pct = (\S+)} $log -> line]} {append extra ", line $line %"}
    if {[regexp -line {^vcorrect_range = (\S+) (\S+)} $log -> low high]} {append extra ", vcorrect $low to $high V"}
    if {$problem ne ""} {
        puts "seed $seed: $problem$extra"
        lappend results [list $seed fail]
    } else {
        puts [format "seed %d: duty %.2f %%%s" $seed $duty $extra]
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
