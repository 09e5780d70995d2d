# Deck text of the mismatch bench
namespace eval mismatch_deck {}

# A netlist with a seeded threshold offset on every transistor of the named blocks. ngspice reads " $ " as
# the start of a comment, and an offset appended after one would be silently lost, so side comments go first.
proc mismatch_deck::with_offsets {text sigma blocks} {
    set lines {}
    foreach line [split $text \n] {
        lappend lines [regsub {\s\$\s.*$} $line {}]
    }
    set text [mismatch::offsets [join $lines \n] $sigma $blocks]
    set inside {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string tolower $name]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside {}
        } elseif {$inside in $blocks && [regexp -nocase {^\s*N\S*\s} $line]} {
            if {![regexp -nocase {delvtrand=\{agauss\(} $line] || [string first "\$" $line] >= 0} {
                error "device without a live offset: $line"
            }
            incr count
        }
    }
    if {$count == 0} {error "no transistor of [join $blocks {, }] in the netlist"}
    return $text
}

# Pulses as {rise width} pairs, with 20 ps edges.
proc mismatch_deck::edges {pulses} {
    set points [list 0 0]
    foreach pulse $pulses {
        lassign $pulse rise width
        foreach time [list $rise [expr {$rise + 20e-12}] [expr {$rise + $width}] [expr {$rise + $width + 20e-12}]] \
            level {0 {vdd} {vdd} 0} {
            lappend points [format %.6g $time] $level
        }
    }
    return "pwl($points)"
}

# Deck text up to the blocks, shared by both decks of a seed. signoff's header carries a seed of its own,
# and ngspice keeps the first one it reads, so the seed goes first.
proc mismatch_deck::opening {title seed header netlist} {
    set text "* $title\n.option seed=$seed\n.include \"$header\"\n.include \"$netlist\"\n"
    append text [deck::bench_cells]
    append text "\nVbench vdd_bench 0 {vdd}\nVblocks vdd_blocks 0 {vdd}\n"
    return $text
}

# Static controls, vctl held by a source through a switch, the bias and the pump. ngspice draws the offsets
# instance by instance in the order of the deck, so the bias and the pump come first in both decks and get
# the same draws whether the PFD follows or not.
proc mismatch_deck::pump_part {setup} {
    dict with setup {}
    set text ""
    foreach {input level} [list enable 1 preset 0 search 0 band1 [expr {($band >> 1) & 1}] band0 [expr {$band & 1}] \
        trim3 [expr {($trim >> 3) & 1}] trim2 [expr {($trim >> 2) & 1}] trim1 [expr {($trim >> 1) & 1}] \
        trim0 [expr {$trim & 1}]] {
        append text "V$input $input 0 [expr {$level ? "{vdd}" : "0"}]\n"
    }
    append text "Vhold hold 0 $voltage\n"
    append text "Shold hold vctl hold_control 0 hold_switch\n"
    append text "Vhold_control hold_control 0 pwl(0 1 [format %.6g $hold_open] 1 [format %.6g [expr {$hold_open + 1e-12}]] 0)\n"
    append text ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e16\n"
    append text {
Xbias vdd_blocks 0 enable nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Xpump vdd_blocks 0 up upb dn dnb enable preset band1 band0 trim3 trim2 trim1 trim0 search nbias vfast vhigh vlow
+ vhigh_in vlow_in vctl above below pump
Cabove above 0 1f
Cbelow below 0 1f
}
    foreach net {nbias pbias vfast vhigh vlow vhigh_in vlow_in up upb dn dnb vctl} {
        append text "Cwire_$net $net 0 {cwire}\n"
    }
    return $text
}

# The lock pattern at one control point. The PFD is held in reset through the operating point, so it starts
# from a known state, and released by an early rise of clkd. vctl is let go just after the start. Each control
# point has a run of its own: an operating point that follows a transient in the same run started from the
# transient's last state and at ff found no solution.
proc mismatch_deck::pattern {setup} {
    dict with setup {}
    set text [opening "ratstrobe mismatch bench, lock pattern at $voltage V, seed $seed" $seed $header $netlist]

    # reference, feedback and clkd behind 50 ohm and two inverters
    set half [expr {$period / 2}]
    set references {}
    set feedbacks {}
    set delayed [list [list $release 80e-12]]
    foreach cycle $cycles cycle_start $starts {
        lassign $cycle select offset
        lappend references [list [expr {$cycle_start + $select * $td}] $half]
        lappend feedbacks [list [expr {$cycle_start + $offset}] $half]
        lappend delayed [list [expr {$cycle_start + $td}] $half]
    }
    append text "Vref ref_source 0 [edges $references]\n"
    append text "Vfbk fbk_source 0 [edges $feedbacks]\n"
    append text "Vclkd clkd_source 0 [edges $delayed]\n"
    append text "Vreset reset_source 0 pwl(0 {vdd} [format %.6g $reset_fall] {vdd} [format %.6g [expr {$reset_fall + 20e-12}]] 0)\n"
    foreach input {ref fbk clkd reset} {
        append text "R$input ${input}_source ${input}_pad 50\n"
        append text "X${input}_buffer ${input}_pad $input vdd_bench 0 bench_buffer\n"
    }

    append text [pump_part $setup]
    append text "Xpfd vdd_blocks 0 ref fbk clkd reset up upb dn dnb pfd\n"
    foreach net {ref fbk clkd} {append text "Cwire_$net $net 0 {cwire}\n"}
    if {[info exists nodeset]} {append text $nodeset}

    append text ".option rshunt=$shunt\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step [format %.6g $stop] 0 $step\n"
    append text "wrdata pattern.txt v(ref) v(fbk) v(vctl) v(xpump.dump)\n"
    append text "rusage totiter\necho \"mismatch_run_complete = 1\"\nquit\n.endc\n.end\n"
    return $text
}

# The comparators, in one sweep of vctl across both thresholds, with the pump's switch inputs held as the
# PFD holds them in reset. Each flip of a comparator takes ngspice to gmin stepping as the deck stands, and
# the bench runs it first with source stepping alone (source_stepping), which takes about half the iterations
# but found no operating point at a flip in 6 sweeps of 20 at ff. The sweep passes through the control points,
# and every node of it goes to a rawfile, whose points there serve the same seed's lock-pattern runs as
# nodesets.
proc mismatch_deck::comparators {setup} {
    dict with setup {}
    set text [opening "ratstrobe mismatch bench, comparators, seed $seed" $seed $header $netlist]
    foreach {input level} {up 0 upb 1 dn 0 dnb 1} {
        append text "V$input $input 0 [expr {$level ? "{vdd}" : "0"}]\n"
    }
    append text [pump_part $setup]
    append text ".option rshunt=$shunt\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "dc Vhold $sweep_first $sweep_last $sweep_step\n"
    append text "wrdata comparators.txt v(vctl) v(above) v(below) v(vhigh) v(vlow) v(xpump.dump)\n"
    append text "set filetype=ascii\nwrite comparators.raw\n"
    append text "rusage totiter\necho \"mismatch_run_complete = 1\"\nquit\n.endc\n.end\n"
    return $text
}

# Subcircuits that the named ones instantiate, at any depth, with the named ones themselves.
proc mismatch_deck::hierarchy {text tops} {
    set children [dict create]
    set inside {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} [regsub {\s\$\s.*$} $line {}]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string tolower [lindex $words 1]]
            dict set children $inside {}
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            set inside {}
        } elseif {$inside ne {} && [string match -nocase X* [lindex $words 0]]} {
            set names [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            dict lappend children $inside [string tolower [lindex $names end]]
        }
    }
    set found {}
    set queue [string tolower $tops]
    while {[llength $queue] > 0} {
        set queue [lassign $queue name]
        if {$name in $found} continue
        if {![dict exists $children $name]} {error "the netlist has no subcircuit $name"}
        lappend found $name
        lappend queue {*}[dict get $children $name]
    }
    return $found
}

# Ports of a subcircuit in a netlist's text.
proc mismatch_deck::ports {text subckt} {
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $subckt]} {
            return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    error "the netlist has no subcircuit $subckt"
}

# Line and buffer as the analog top joins them, the line's fixed current from the bias's nbias.
proc mismatch_deck::line_instances {} {
    return {Xline vdd_blocks 0 clk vctl nbias band1 band0 line vcdl
Xbuffer vdd_blocks 0 line strobe buffer}
}

# Each instance of line_instances must match its subcircuit's ports in number.
proc mismatch_deck::check_line_ports {text} {
    foreach line [split [line_instances] \n] {
        set words [regexp -all -inline {\S+} $line]
        set subckt [lindex $words end]
        set ports [ports $text $subckt]
        if {[llength $words] - 2 != [llength $ports]} {
            error "[lindex $words 0] joins [expr {[llength $words] - 2}] nets to $subckt, whose ports are [join $ports { }]"
        }
    }
}

# The selector's strobe input, which the strobe drives in the loop: its 3-fin inverter with the line stage and
# mux driver behind it.
proc mismatch_deck::strobe_input {} {
    return {
.subckt strobe_input in vdd vss
Nin_n bar in vss vss nmos_rvt nfin=3 l=20n
Nin_p bar in vdd vdd pmos_rvt nfin=3 l=20n
Nline_n line_copy bar vss vss nmos_rvt nfin=2 l=60n
Nline_p line_copy bar vdd vdd pmos_rvt nfin=2 l=60n
Ndrive_n mux_copy bar vss vss nmos_rvt nfin=2 l=20n
Ndrive_p mux_copy bar vdd vdd pmos_rvt nfin=2 l=20n
C1 bar vss {cwire}
C2 line_copy vss {cwire}
C3 mux_copy vss {cwire}
.ends strobe_input
}
}

# Operating point as .nodeset lines, nodes only, which bring ngspice to a nearby operating point without gmin
# stepping.
proc mismatch_deck::nodesets {point} {
    set text ""
    dict for {name value} $point {
        if {[string first # $name] >= 0 || ![regexp {^[A-Za-z0-9_.]+$} $name]} continue
        append text ".nodeset v($name)=$value\n"
    }
    if {$text eq ""} {error "the operating point holds no node"}
    return $text
}

# The strobe at one clock, band and vctl, from a clock through 50 ohm and two inverters, loaded by 10 fF and the
# selector's strobe input. The clock keeps running after the measured pulse, since the rise behind a pulse
# moves that pulse's fall by a few picoseconds. The clock is a PWL, since with a pulse source and a largest
# step of 4 or 5 ps ngspice stopped with a time step too small at the clock's pad in a run that the PWL passed.
proc mismatch_deck::line_run {setup} {
    dict with setup {}
    set title "ratstrobe mismatch bench, strobe at [format %.4g [expr {1e-9 / $period}]] GHz, band $band, $vctl V"
    if {$seed ne ""} {
        set text [opening "$title, seed $seed" $seed $header $netlist]
    } else {
        set text "* $title, without offsets\n.include \"$header\"\n.include \"$netlist\"\n[deck::bench_cells]"
        append text "\nVbench vdd_bench 0 {vdd}\nVblocks vdd_blocks 0 {vdd}\n"
    }
    append text [strobe_input]
    set pulses {}
    for {set k 0} {$k * $period < $stop} {incr k} {lappend pulses [list [expr {10e-12 + $k * $period}] [expr {$period / 2}]]}
    append text "Vclock clock_source 0 [edges $pulses]\n"
    append text "Rclock clock_source clock_pad 50\nXclock clock_pad clk vdd_bench 0 bench_buffer\n"
    append text "Vctl vctl 0 $vctl\n"
    append text "Vband1 band1 0 [expr {($band >> 1) & 1 ? "{vdd}" : "0"}]\n"
    append text "Vband0 band0 0 [expr {$band & 1 ? "{vdd}" : "0"}]\n"
    append text "Venable enable 0 {vdd}\nXbias vdd_blocks 0 enable nbias pbias vfast vhigh vlow vhigh_in vlow_in bias\n"
    foreach net {nbias pbias vfast vhigh vlow vhigh_in vlow_in} {append text "Cwire_$net $net 0 {cwire}\n"}
    append text "[line_instances]\n"
    append text "Xstrobe_input strobe vdd_blocks 0 strobe_input\nCstrobe strobe 0 {10f*cscale}\n"
    foreach net {clk line} {append text "Cwire_$net $net 0 {cwire}\n"}
    append text $nodeset
    append text ".option rshunt=1e9\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nop\nprint all > operating_point.txt\n"
    append text "tran $step [format %.6g $stop] 0 $largest\n"
    append text "wrdata strobe.txt v(clk) v(strobe)\n"
    append text "rusage totiter\necho \"mismatch_run_complete = 1\"\nquit\n.endc\n.end\n"
    return $text
}

# The bias, PFD and pump at the three control points without offsets, whose operating points give the seeds'
# lock-pattern runs their nodesets for the PFD and the bench's inputs.
proc mismatch_deck::pattern_points {setup} {
    dict with setup {}
    set text [pattern [dict replace $setup voltage [lindex [dict values $points] 0] seed 1]]
    set text [regsub -line {^\.option seed=.*$} $text {}]
    set text [regsub -line {^\* .*$} $text "* ratstrobe mismatch bench, operating points without offsets"]
    set control ".control\n"
    dict for {point voltage} $points {
        append control "alter Vhold dc=$voltage\nop\nprint all > operating_point_$point.txt\n"
    }
    append control "rusage totiter\necho \"mismatch_run_complete = 1\"\nquit\n.endc\n.end\n"
    return [regsub {\.control\n.*$} $text $control]
}

# The same deck with its operating points by source stepping alone where Newton fails. Its last resort, a
# transient of 10 us whose end stands for the operating point, is switched off by a step of 0, since it took
# about 36,000 iterations in a comparators' sweep at ff before it failed, and the fallback deck has it.
proc mismatch_deck::source_stepping {text} {
    set count [regsub -all -line {^(\.option rshunt=\S+)$} $text {\1 gminsteps=0} text]
    if {$count != 1} {error "$count lines of .option rshunt in the deck, not one"}
    set count [regsub -all -line {^\.control$} $text ".control\noptran 1 0 1 0 10u 0" text]
    if {$count != 1} {error "$count .control lines in the deck, not one"}
    return $text
}
