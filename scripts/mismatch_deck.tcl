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
        trim1 [expr {($trim >> 1) & 1}] trim0 [expr {$trim & 1}]] {
        append text "V$input $input 0 [expr {$level ? "{vdd}" : "0"}]\n"
    }
    append text "Vhold hold 0 $voltage\n"
    append text "Shold hold vctl hold_control 0 hold_switch\n"
    append text "Vhold_control hold_control 0 pwl(0 1 [format %.6g $hold_open] 1 [format %.6g [expr {$hold_open + 1e-12}]] 0)\n"
    append text ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e16\n"
    append text {
Xbias vdd_blocks 0 enable nbias pbias vfast vhigh vlow vhigh_in vlow_in bias
Xpump vdd_blocks 0 up upb dn dnb enable preset band1 band0 trim1 trim0 search nbias vfast vhigh vlow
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

    append text ".option rshunt=$shunt\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step [format %.6g $stop] 0 $step\n"
    append text "wrdata pattern.txt v(ref) v(fbk) v(vctl) v(xpump.dump)\n"
    append text "echo \"mismatch_run_complete = 1\"\nquit\n.endc\n.end\n"
    return $text
}

# The comparators, in one sweep of vctl across both thresholds, with the pump's switch inputs held as the
# PFD holds them in reset. Each flip of a comparator takes ngspice to gmin stepping. Source stepping would
# take half the iterations but found no operating point at ff.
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
    append text "echo \"mismatch_run_complete = 1\"\nquit\n.endc\n.end\n"
    return $text
}
