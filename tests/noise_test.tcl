package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [info script]] .. scripts noise.tcl]

proc close_to {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}


set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build noise tests]
file mkdir $scratch

# ISF integrals and white variance
test isf-flat {a flat ISF over a window integrates to its value times the window} {
    lassign [noise::isf_integrals {25e-12} {2e5} 0.0 50e-12] linear square
    list [close_to $linear 1e-5 1e-9] [close_to $square 2.0 1e-9]
} {1 1}
test isf-ramp {an ISF rising straight from 0 to g gives gW/2 and g^2 W/3} {
    lassign [noise::isf_integrals {0.0 30e-12} {0.0 3e5} 0.0 30e-12] linear square
    list [close_to $linear 4.5e-6 1e-9] [close_to $square 0.9 1e-9]
} {1 1}
test isf-held-ends {samples inside the window are held flat to its ends} {
    lassign [noise::isf_integrals {10e-12 20e-12} {1e5 1e5} 0.0 40e-12] linear
    close_to $linear 4e-6 1e-9
} 1
test isf-empty {an ISF with no samples fails} -body {
    noise::isf_integrals {} {} 0 1e-12
} -returnCodes error -match glob -result {*needs samples*}
test isf-window {a window that ends before it starts fails} -body {
    noise::isf_integrals {1e-12} {1.0} 2e-12 1e-12
} -returnCodes error -match glob -result {*end after*}

# 5 uA ramp current (ISF 1/I = 2e5 s/C) for 50 ps with 4e-25 A^2/Hz one-sided:
# variance = (2e5)^2 x 4e-25 / 2 x 50e-12 = 4e-25 s^2, 0.632 ps rms.
test white-known {a flat ISF of 1/I with a known white PSD gives the known jitter} {
    lassign [noise::isf_integrals {25e-12} {2e5} 0.0 50e-12] -> square
    set sigma [expr {sqrt([noise::white_variance $square 4e-25])}]
    close_to $sigma 6.3246e-13 1e-3
} 1
test node-held {a node without kicks takes 1/I across its window, signed by its direction} {
    set window {node n start 0.0 stop 50e-12 direction rise current 5e-6 full_white 4e-25
                full_flicker 2e-20 own_flicker 5e-21}
    set terms [noise::node_terms $window {}]
    list [close_to [dict get $terms linear] -1e-5 1e-9] [close_to [dict get $terms white] 4e-25 1e-9] \
        [close_to [dict get $terms own_flicker] 5e-31 1e-9] [close_to [dict get $terms shared_root] [expr {1e-5 * sqrt(1.5e-20)}] 1e-9]
} {1 1 1 1}
test node-kicked {kicks on the node replace 1/I with the next cycle's shift added, and a doubled kick is left out} {
    set window {node n start 0.0 stop 40e-12 direction fall current 5e-6 full_white 4e-25
                full_flicker 0 own_flicker 0}
    set kicks {{node n offset 20e-12 isf 1e5 carry_isf 2e4} {node n offset 20e-12 isf 9e5 carry_isf 0 double 1}
               {node m offset 20e-12 isf 7e5 carry_isf 0}}
    set terms [noise::node_terms $window $kicks]
    list [close_to [dict get $terms linear] 4.8e-6 1e-9] [close_to [dict get $terms square] [expr {40e-12 * (1e10 + 4e8)}] 1e-9]
} {1 1}

# shared flicker adds in phase, own flicker as independent
test groups-flicker {two nets with shared flicker give four times one net's, own flicker twice} {
    set base {group line start 0.0 stop 50e-12 direction fall current 5e-6 full_white 0}
    set windows [list [dict merge $base {node a full_flicker 1e-20 own_flicker 0}] \
                     [dict merge $base {node b full_flicker 1e-20 own_flicker 0}]]
    set shared [dict get [noise::groups $windows {}] line flicker]
    set windows [list [dict merge $base {node a full_flicker 1e-20 own_flicker 1e-20}] \
                     [dict merge $base {node b full_flicker 1e-20 own_flicker 1e-20}]]
    set own [dict get [noise::groups $windows {}] line flicker]
    close_to [expr {$shared / $own}] 2.0 1e-9
} 1

# kick sign on rising and falling nodes
proc ramp {direction bump_at bump} {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        set time [expr {$k * 1e-12}]
        set value [expr {$direction eq "rise" ? 0.007 * $k : 0.7 - 0.007 * $k}]
        if {$time >= $bump_at} {set value [expr {$value + $bump}]}
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}
test kick-rising {positive charge on a rising node moves its crossing earlier} {
    lassign [ramp rise 1 0.0] times clean
    lassign [ramp rise 20e-12 0.014] -> kicked
    set shift [noise::sensitivity [lindex [noise::crossings $times $clean 0.35 rise] 0] \
        [lindex [noise::crossings $times $kicked 0.35 rise] 0] 1e-18]
    list [expr {$shift < 0}] [close_to $shift -2e6 1e-6]
} {1 1}
test kick-falling {positive charge on a falling node moves its crossing later} {
    lassign [ramp fall 1 0.0] times clean
    lassign [ramp fall 20e-12 0.014] -> kicked
    set shift [noise::sensitivity [lindex [noise::crossings $times $clean 0.35 fall] 0] \
        [lindex [noise::crossings $times $kicked 0.35 fall] 0] 1e-18]
    list [expr {$shift > 0}] [close_to $shift 2e6 1e-6]
} {1 1}
test kick-no-charge {a kick of no charge fails} -body {
    noise::sensitivity 1e-9 1e-9 0
} -returnCodes error -match glob -result {*needs a charge*}
test crossing-direction {an unknown direction fails} -body {
    noise::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

# loop transfer
test flicker-band {1/f over 10 kHz to 800 MHz with no loop gives k ln(80000)} {
    close_to [noise::band_variance open 0.002 1.6e9 0.0 1e-30 10e3 800e6] [expr {1e-30 * log(80000)}] 1e-4
} 1
test white-line {white edge jitter through the line's transfer gives sigma^2 2/(2-a)} {
    set sigma 1e-12
    set variance [noise::band_variance line 0.01 1.6e9 [noise::edge_psd $sigma 1.6e9] 0.0 10e3 800e6]
    close_to $variance [expr {$sigma * $sigma * 2.0 / 1.99}] 0.01
} 1
test white-detector {white reference jitter through the detector's transfer gives sigma^2 a/(2-a)} {
    set sigma 1e-12
    set variance [noise::band_variance detector 0.01 1.6e9 [noise::edge_psd $sigma 1.6e9] 0.0 10e3 800e6]
    close_to $variance [expr {$sigma * $sigma * 0.01 / 1.99}] 0.03
} 1
test transfer-kind {an unknown transfer fails} -body {
    noise::band_variance both 0.01 1.6e9 1e-30 0 10e3 800e6
} -returnCodes error -match glob -result {transfer must be*}

# spectrum fit
test spectrum-fit {white level and flicker coefficient come back from S = W + K/f} {
    set frequencies {1e3 3.16e3 1e4 3.16e4 1e5 3.16e5 1e6 1e7 1e8 3.16e8 1e9}
    set spectrum [lmap f $frequencies {expr {4e-25 + 2e-20 / $f}}]
    lassign [noise::fit_spectrum $frequencies $spectrum 3e8 1.1e5] white flicker
    list [close_to $white 4e-25 1e-3] [close_to $flicker 2e-20 1e-3]
} {1 1}
test spectrum-word {a spectrum holding a word fails} -body {
    noise::fit_spectrum {1e3 1e4 1e9} {1e-24 nan? 1e-25} 3e8 1.1e5
} -returnCodes error -match glob -result {*not a power*}
test spectrum-no-white {a spectrum that stops below the white band fails} -body {
    noise::fit_spectrum {1e3 1e4 1e5} {1e-24 1e-25 1e-26} 3e8 1.1e5
} -returnCodes error -match glob -result {*no point above*}

# tables and logs
test table-read {a wrdata table reads as named columns} {
    set path [write_file [file join $scratch table.txt] " time v(clk)\n 0 0.1\n 1e-12 0.2\n"]
    noise::column [noise::read_table $path] v(clk)
} {0.1 0.2}
test table-word {a table with a word in it fails} -body {
    set path [write_file [file join $scratch word.txt] " time v(clk)\n 0 0.1\n 1e-12 high\n"]
    noise::read_table $path
} -returnCodes error -match glob -result {*'high', not a number*}
test table-missing {a missing table fails} -body {
    noise::read_table [file join $scratch nothing.txt]
} -returnCodes error -match glob -result {no table*}
test table-column {a missing column fails} -body {
    set path [write_file [file join $scratch table.txt] " time v(clk)\n 0 0.1\n"]
    noise::column [noise::read_table $path] v(strobe)
} -returnCodes error -match glob -result {*no column v(strobe)*}
test log-no-figure {a log without the held current fails} -body {
    noise::held_value "op done\nnoise done\n" up
} -returnCodes error -match glob -result {no held current up*}
test log-garbled {a held current that is not a number fails} -body {
    noise::held_value "held up 3.1e-6x\n" up
} -returnCodes error -match glob -result {no held current up*}
test log-figure {a held current is read} {
    noise::held_value "held 2 full -4.5e-06\nheld up 3.1e-06\n" up
} 3.1e-06

# worst picks in both orders
test pump-worst {the pump takes the side of larger time noise, PSD over current squared, in either order} {
    set setup {code 32 td 100e-12 reset_delay 20e-12 clock_hz 1.6e9}
    set quiet {current -5e-6 white 2e-24 flicker 1e-21}
    set noisy {current 4e-6 white 2e-24 flicker 2e-21}
    set one [noise::pump_terms [dict create up $quiet down $noisy] $setup]
    set two [noise::pump_terms [dict create up $noisy down $quiet] $setup]
    set expected [expr {2e-24 * 90e-12 / 1.6e9 / 16e-12}]
    list [close_to [dict get $one time_psd] $expected 1e-9] [close_to [dict get $two time_psd] $expected 1e-9] \
        [dict get $one side] [dict get $two side] [close_to [dict get $one on_time] 90e-12 1e-9]
} {1 1 down up 1}
test pump-parameter {the model's pump PSD is the larger of the two sides in either order} {
    set setup {code 32 td 100e-12 reset_delay 20e-12 clock_hz 1.6e9}
    set low {current 5e-6 white 1e-24 flicker 0}
    set high {current 5e-6 white 3e-24 flicker 0}
    list [dict get [noise::pump_terms [dict create up $low down $high] $setup] psd] \
        [dict get [noise::pump_terms [dict create up $high down $low] $setup] psd]
} {3e-24 3e-24}
test worst-order {the worst of two unequal values is found in both orders} {
    list [noise::worst {1 3}] [noise::worst {3 1}]
} {{1 3} {0 3}}

# kick plan and edge matching
test plan-cycles {every kick has its own cycle and a clean one after it, the reference path shares them} {
    set setup [noise::settings {header h netlist n folder f vdd 0.7 vctl 0.4 band 0 decay 0.002 td 1e-10
                                reset_delay 2e-11 double_node a settle_cycles 5 pattern_cycles 4}]
    set windows {
        {node a output strobe group line start 0.0 stop 60e-12 current 5e-6}
        {node d output fbk group selector start 70e-12 stop 80e-12 current 5e-5}
        {node b output strobe group buffer start 60e-12 stop 70e-12 current 5e-5}
        {node c output ref group selector start 0.0 stop 10e-12 current 5e-5}
    }
    lassign [noise::plan $setup $windows 30e-12] kicks tail cycles
    list [lmap kick $kicks {list [dict get $kick node] [dict get $kick cycle]}] $tail $cycles
} {{{a 5} {c 5} {a 7} {b 9} {d 11}} {13 14 15 16 17 18 19 20} 21}
test plan-time {a kick lands at its cycle's clock edge plus the middle of its window} {
    set setup [noise::settings {header h netlist n folder f vdd 0.7 vctl 0.4 band 0 decay 0.002 td 1e-10
                                reset_delay 2e-11 double_node none settle_cycles 5 clock_hz 1.6e9}]
    lassign [noise::plan $setup {{node a output strobe group line start 600e-12 stop 700e-12 current 5e-6}} 30e-12] kicks
    expr {abs([dict get [lindex $kicks 0] time] - (5 * 625e-12 + 30e-12 + 650e-12)) < 1e-18}
} 1
test plan-charge {a kick carries the shift target times the held current, the doubled one twice that} {
    set setup [noise::settings {header h netlist n folder f vdd 0.7 vctl 0.4 band 0 decay 0.002 td 1e-10
                                reset_delay 2e-11 double_node a shift_target 2e-12}]
    lassign [noise::plan $setup {{node a output strobe group line start 0.0 stop 10e-12 current 5e-6}} 0.0] kicks
    lmap kick $kicks {format %.3g [dict get $kick charge]}
} {1e-17 2e-17}
test plan-double-default {without a named net the line's first net gets the doubled kick} {
    set setup [noise::settings {header h netlist n folder f vdd 0.7 vctl 0.4 band 0 decay 0.002 td 1e-10
                                reset_delay 2e-11}]
    set windows {
        {node s output ref group selector start 0.0 stop 10e-12 current 5e-5}
        {node y1 output strobe group line start 0.0 stop 60e-12 current 5e-6}
        {node y2 output strobe group line start 60e-12 stop 120e-12 current 5e-6}
    }
    lassign [noise::plan $setup $windows 0.0] kicks
    lmap kick $kicks {if {![dict exists $kick double]} continue; dict get $kick node}
} y1
# kicks on a line of like stages
proc like_line {count} {
    set text ".subckt end vdd vss in out\nNn out in vss vss nmos_rvt nfin=2 l=20n\n.ends\n"
    append text ".subckt stage vdd vss in out\nNn out in vss vss nmos_rvt nfin=2 l=20n\n.ends\n"
    append text ".subckt vcdl vdd vss in out\nX1 vdd vss in y1 end\n"
    for {set k 2} {$k < $count} {incr k} {append text "X$k vdd vss y[expr {$k - 1}] y$k stage\n"}
    append text "X$count vdd vss y[expr {$count - 1}] out end\n.ends\n"
    set windows {}
    for {set k 1} {$k <= $count} {incr k} {
        set node [expr {$k == $count ? "line" : "xvcdl.y$k"}]
        lappend windows [dict create node $node output strobe group line direction [expr {$k % 2 ? "fall" : "rise"}] \
            start [expr {$k * 1e-11}] stop [expr {$k * 1e-11 + 5e-12}] current 1e-5]
    }
    return [list $text $windows]
}
test thinning-like-stages {inside a run of like stages the first, the last and every fourth pair are kicked, the rest take their neighbours of the same direction} {
    lassign [like_line 22] text windows
    set unkicked [noise::thinning $text $windows]
    list [dict keys $unkicked] [dict get $unkicked xvcdl.y7] [dict get $unkicked xvcdl.y14]
} {{xvcdl.y5 xvcdl.y6 xvcdl.y7 xvcdl.y8 xvcdl.y9 xvcdl.y10 xvcdl.y13 xvcdl.y14 xvcdl.y15 xvcdl.y16 xvcdl.y17 xvcdl.y18} {xvcdl.y3 xvcdl.y11 0.5} {xvcdl.y12 xvcdl.y20 0.25}}
test thinning-short {a line with few like stages has every net kicked} {
    lassign [like_line 7] text windows
    noise::thinning $text $windows
} {}
test thinning-windows {a line whose windows do not match its nets fails} -body {
    lassign [like_line 7] text windows
    noise::thinning $text [lrange $windows 1 end]
} -returnCodes error -match glob -result {the line has 7 nets but 6 windows}
test interpolated-kicks {a net between two kicked ones takes the straight line of their sensitivities, in either order of size} {
    set windows {{node m output strobe group line direction fall start 1e-11 stop 3e-11}}
    set kicks {{node a isf 2.0 carry_isf 0.2} {node b isf 4.0 carry_isf 0.1} {node a isf 9.0 carry_isf 9.0 double 1}}
    set one [lindex [noise::interpolated_kicks $windows $kicks {m {a b 0.25}}] end]
    set two [lindex [noise::interpolated_kicks $windows $kicks {m {b a 0.25}}] end]
    list [dict get $one isf] [format %.4g [dict get $one carry_isf]] [dict get $two isf] [dict get $one offset] [dict exists $one interpolated]
} {2.5 0.175 3.5 2e-11 1}
test interpolated-missing {a net whose neighbour was not kicked fails} -body {
    noise::interpolated_kicks {{node m output strobe group line direction fall start 0 stop 1e-11}} {{node a isf 1 carry_isf 0}} {m {a b 0.5}}
} -returnCodes error -result {m takes its sensitivity from b, which was not kicked}
test plan-unkicked {the plan leaves out the nets that are not kicked} {
    set setup [noise::settings {header h netlist n folder f vdd 0.7 vctl 0.4 band 0 decay 0.002 td 1e-10
                                reset_delay 2e-11 double_node a settle_cycles 5 pattern_cycles 4}]
    set windows {
        {node a output strobe group line start 0.0 stop 60e-12 current 5e-6}
        {node m output strobe group line start 60e-12 stop 70e-12 current 5e-6}
        {node b output strobe group line start 70e-12 stop 80e-12 current 5e-6}
    }
    lassign [noise::plan [dict replace $setup unkicked {m {a b 0.5}}] $windows 30e-12] kicks
    lmap kick $kicks {dict get $kick node}
} {a a b}
test node-terms-interpolated {a net with only an interpolated kick says so} {
    set window {node m group line direction fall start 0.0 stop 1e-11 full_white 1e-24 full_flicker 0 own_flicker 0 current 1e-5}
    dict get [noise::node_terms $window {{node m isf 1e12 carry_isf 0 offset 5e-12 interpolated 1}}] origin
} interpolated
test static-clock {the DC decks hold the bench clock at a level, and a changed bench clock fails} -body {
    set held [noise::static_clock 0]
    rename deck::bench_parts deck::bench_parts_saved
    proc deck::bench_parts {} {return "Vclock clock_source 0 sin(0 1 1g)\n"}
    set changed [catch {noise::static_clock 0} message]
    rename deck::bench_parts {}
    rename deck::bench_parts_saved deck::bench_parts
    list [regexp -line {^Vclock clock_source 0 0$} $held] $changed $message
} -result {1 1 {the bench clock is no longer a pulse source named Vclock}}
proc drifting {cycles settle} {
    set pattern {0.0 0.3 -0.2 0.1}
    set delays {}
    for {set c 0} {$c < $cycles} {incr c} {lappend delays [expr {[lindex $pattern [expr {($c - $settle) % 4}]] + 0.01 * $c}]}
    return $delays
}
test clean-drift {a pattern with a steady drift gives every cycle's clean delay exactly, with no floor} {
    set delays [drifting 21 5]
    lassign [noise::clean_delays $delays 5 4 {13 14 15 16 17 18 19 20}] clean floor
    set worst 0.0
    foreach value $clean expected $delays {set worst [expr {max($worst, abs($value - $expected))}]}
    list [expr {$worst < 1e-12}] [expr {$floor < 1e-12}]
} {1 1}
test clean-step {a step in the last pattern shows as the floor} {
    set delays [drifting 21 5]
    lset delays 19 [expr {[lindex $delays 19] + 0.05}]
    lassign [noise::clean_delays $delays 5 4 {13 14 15 16 17 18 19 20}] clean floor
    expr {abs($floor - 0.05) < 1e-12}
} 1
test clean-short {a tail shorter than two patterns fails} -body {
    noise::clean_delays [drifting 21 5] 5 4 {13 14 15 16}
} -returnCodes error -match glob -result {*two whole patterns*}
test linearity {a doubled kick that moves its edge twice as far reads 1} {
    noise::linearity {{node a offset 1e-11 shift 1.0e-12} {node a offset 1e-11 shift 2.2e-12 double 1}}
} 1.1
test linearity-missing {a run without a doubled kick fails} -body {
    noise::linearity {{node a offset 1e-11 shift 1.0e-12}}
} -returnCodes error -match glob -result {no doubled kick*}
test edges-nearest {each cycle's edge is the crossing nearest its clock plus the delay} {
    set delays [noise::cycle_delays {0.69e-9 1.30e-9 1.95e-9} {0.0 0.625e-9 1.25e-9} 0.68e-9 0.625e-9]
    lmap delay $delays expected {0.69e-9 0.675e-9 0.70e-9} {close_to $delay $expected 1e-9}
} {1 1 1}
test edges-missing {a cycle with no edge near its place fails} -body {
    noise::cycle_delays {0.69e-9 1.95e-9} {0.0 0.625e-9 1.25e-9} 0.68e-9 0.625e-9
} -returnCodes error -match glob -result {no output edge near*}

# netlist reading
set netlist {
.subckt stage vdd vss in out bias
Nn out in vss vss nmos_rvt nfin=2 l=20n
.ends
.subckt line vdd vss in bias out
X1 vdd vss in a bias stage
X2 vdd vss a out bias stage
.ends
.subckt forked vdd vss in out
Na out in vss vss nmos_rvt nfin=2 l=20n
Nb other in vss vss nmos_rvt nfin=2 l=20n
.ends
}
test chain-walk {the edge's nets are found from in to out through subcircuits} {
    noise::chain $netlist line
} {a out}
test chain-fork {an edge that forks fails, naming the nets} -body {
    noise::chain $netlist forked
} -returnCodes error -match glob -result {*forks at in*other*}
test chain-shared {a bias net of two stages is shared, the chain's nets are not} {
    noise::shared_nets "$netlist\n.subckt wide vdd vss in out\nX1 vdd vss in a tap stage\nX2 vdd vss a out tap stage\n.ends\n" wide
} tap
test instance-port {a block port with no net in the decks fails} -body {
    noise::instance ".subckt buffer vdd vss in trim out\n.ends\n" buffer
} -returnCodes error -match glob -result {port trim of buffer*}
test instance-line {the buffer's instance line follows its port list} {
    noise::instance ".subckt buffer vdd vss in nbias out\n.ends\n" buffer
} "Xbuffer vdd_dll 0 line nbias strobe buffer\n"
test subcircuit-missing {a block missing from the netlist fails} -body {
    noise::subcircuit $netlist vcdl
} -returnCodes error -match glob -result {*no subcircuit vcdl*}

test capacitors-dropped {MOS capacitors leave the DC netlist and every other device stays} {
    lassign [noise::without_capacitors "Nload out bp out vss nmos_slvt nfin=1 l=60n\nNn out in vss vss nmos_rvt nfin=2 l=20n\nC1 out vss 1f"] text dropped
    list $dropped [llength [split $text \n]] [string match "Nn *" [lindex [split $text \n] 0]]
} {1 2 1}
test nodesets-read {node voltages become .nodeset lines, internal and holding nets left out} {
    set log "clk = 6.5e-01\nn.x1.n1#di = 1.0e-01\nhold3 = 3.3e-01\n"
    for {set k 0} {$k < 10} {incr k} {append log "node$k = 0.$k\n"}
    set text [noise::nodeset_lines $log]
    list [regexp -all {v\(} $text] [string match "*#*" $text] [string match "*hold3*" $text] [regexp -all {\.nodeset} $text]
} {11 0 0 2}
test nodesets-garbled {a node voltage that is not a number fails} -body {
    set log ""
    for {set k 0} {$k < 10} {incr k} {append log "node$k = 0.$k\n"}
    noise::nodeset_lines "${log}clk = 6.5e-01V\n"
} -returnCodes error -match glob -result {operating point of clk*}
test nodesets-empty {a log with no operating point fails} -body {
    noise::nodeset_lines "Error: no convergence\n"
} -returnCodes error -match glob -result {*printed 0 node voltages*}

test parameters-combine {the line's and buffer's edge variances add into line_white, selector and clock input into reference} {
    set groups {line {white 9e-24 flicker 1e-27} buffer {white 16e-24 flicker 2e-27}
                selector {white 4e-26 flicker 0} clock_input {white 5e-26 flicker 0}}
    set parameters [noise::parameters $groups {psd 3e-24}]
    list [close_to [dict get $parameters line_white] 5e-12 1e-9] [close_to [dict get $parameters line_flicker] 3e-27 1e-9] \
        [close_to [dict get $parameters reference] 3e-13 1e-9] [dict get $parameters pump_current]
} {1 1 1 3e-24}
test jitter-transfer {line noise reaches the strobe high-passed and reference noise low-passed} {
    set setup {clock_hz 1.6e9 decay 0.01 low_hz 10e3 high_hz 800e6}
    set groups {line {white 1e-24 flicker 0} buffer {white 0 flicker 0} selector {white 1e-24 flicker 0}
                clock_input {white 0 flicker 0}}
    set figures [noise::jitter $setup $groups {time_psd 0 time_flicker 0}]
    list [close_to [dict get $figures line] [expr {1e-12 * sqrt(2.0 / 1.99)}] 0.01] \
        [close_to [dict get $figures selector] [expr {1e-12 * sqrt(0.01 / 1.99)}] 0.03]
} {1 1}

test noise-solver {a .noise run solved with KLU, or with no solver named, fails} -setup {
    rename noise::run noise::run_saved
    proc noise::run {folder name text} {return $::fake_log}
} -body {
    set results {}
    foreach ::fake_log {"Using KLU as Direct Linear Solver\n" "noise done\n" "Using SPARSE 1.3 as Direct Linear Solver\n"} {
        lappend results [catch {noise::run_noise folder name deck}]
    }
    set results
} -cleanup {
    rename noise::run {}
    rename noise::run_saved noise::run
} -result {1 1 0}

test noise-stepping {a noise deck runs with source stepping alone, and where that fails, again as written} -setup {
    rename noise::run noise::run_saved
    proc noise::run {folder name text} {
        lappend ::decks $text
        if {[string match "*gminsteps=0*" $text] && $::source_fails} {error "ngspice run $name stopped"}
        return "Using SPARSE 1.3 as Direct Linear Solver\n"
    }
} -body {
    set results {}
    foreach ::source_fails {0 1} {
        set ::decks {}
        catch {noise::run_noise folder name "* deck\n.option rshunt=1e9\n.option sparse\n.control\nop\n"}
        lappend results [llength $::decks] [lmap deck $::decks {string match "*.option sparse gminsteps=0\n*" $deck}]
    }
    set results
} -cleanup {
    rename noise::run {}
    rename noise::run_saved noise::run
} -result {1 1 2 {1 0}}

# settings and report
test settings-missing {an estimate without the loop's decay fails} -body {
    noise::settings {header h netlist n folder f vdd 0.7 vctl 0.4 band 0 td 1e-10 reset_delay 2e-11}
} -returnCodes error -match glob -result {*needs decay*}
test estimate-no-netlist {an estimate whose netlist is missing fails before any run} -body {
    noise::estimate [list header h netlist [file join $scratch none.spice] folder [file join $scratch estimate] \
        vdd 0.7 vctl 0.4 band 0 decay 0.002 td 1e-10 reset_delay 2e-11]
} -returnCodes error -match glob -result {no file*none.spice}
test report-names {the report prints every source as an estimate figure} {
    set result {figures {line 1.2e-12 pump 3e-13 total 1.3e-12} parameters {line_white 1e-12} floor {} linearity {}}
    noise::report $result
} "jitter_line_ps = 1.2000\njitter_pump_ps = 0.3000\njitter_estimate_total_ps = 1.3000\nnoise_line_white = 1e-12"

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
cleanupTests
puts "noise: $passed passed, $failed failed"
exit [expr {$failed > 0}]
