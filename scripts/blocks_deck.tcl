# Deck text for the blocks bench
namespace eval blocks {}

# The bench clock of the loop decks, with its high time lengthened by {high_extra}.
proc blocks::clock_parts {} {
    set text [deck::bench_parts]
    if {[regexp -all -- {\{period/2-20p\}} $text] != 1} {
        error "the bench clock no longer sets its high time as {period/2-20p}"
    }
    return [string map {"{period/2-20p}" "{period/2-20p+high_extra}"} $text]
}

# The logic's select: a toggle on every clk4 rise, delivered late in its budget through the bench buffer.
# Its delays are odd fractions of a picosecond, as in the loop decks, so that no event lands on the time grid.
proc blocks::select_logic {delay} {
    return [string cat \
        "Aclock4 \[clk4\] \[logic_clock4\] logic_in\n" \
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10.13p fall_delay=10.13p)\n" \
        "Aone logic_one logic_pullup\n.model logic_pullup d_pullup(load=1e-15)\n" \
        "Atoggle logic_one logic_clock4 null null logic_select logic_select_bar logic_toggle\n" \
        ".model logic_toggle d_tff(clk_delay=$delay rise_delay=1.07p fall_delay=1.07p ic=0)\n" \
        "Aselect \[logic_select\] \[sel_logic\] logic_out\n" \
        ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)\n" \
        "Xsel_buffer sel_logic sel vdd_bench 0 bench_buffer\nCsel sel 0 1f\n"]
}

# The logic's clock pin, about 2 fF of gate
proc blocks::clock_pin {} {
    return {Nclock_pin_n clock_pin_out clk4 0 0 nmos_rvt nfin=18 l=20n
Nclock_pin_p clock_pin_out clk4 vdd_bench vdd_bench pmos_rvt nfin=18 l=20n
Cclock_pin_out clock_pin_out 0 {cwire}
}
}

# Synchroniser inputs
proc blocks::synchronisers {nets} {
    return [join [lmap net $nets {string cat "Csync_$net $net 0 1f"}] \n]\n
}

# Ports of a subcircuit as the netlist under test declares them.
proc blocks::ports {netlist subckt} {
    set handle [open $netlist]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -nocase -line -- "^\\.subckt\\s+$subckt\\s+(.*)$" $text -> ports]} {
        error "$netlist has no subcircuit $subckt"
    }
    return [lsearch -all -inline -not -glob $ports *=*]
}

# The analog top's nets, as the loop joins the blocks. A port takes the net of its own name unless the block
# names another.
namespace eval blocks {
    variable top_nets {clk sel reset bias_enable pump_enable preset search band1 band0 trim1 trim0 strobe clk4
        early above below nbias pbias vfast vhigh vlow vhigh_in vlow_in ref fbk clkd up upb dn dnb vctl line}
    variable renamed {
        bias {enable bias_enable}
        pump {enable pump_enable}
        vcdl {in clk out line}
        buffer {in line out strobe}
    }
    variable wired {nbias pbias vfast vhigh vlow vhigh_in vlow_in ref fbk clkd up upb dn dnb vctl line}
}

# Instance line of a block, and its nets
proc blocks::instance {netlist block {others {}}} {
    variable top_nets
    variable renamed
    set names [expr {[dict exists $renamed $block] ? [dict get $renamed $block] : {}}]
    if {[dict exists $others $block]} {set names [dict merge $names [dict get $others $block]]}
    set nets {}
    foreach port [ports $netlist $block] {
        if {$port eq "vdd"} {
            lappend nets vdd_dll
        } elseif {$port eq "vss"} {
            lappend nets 0
        } elseif {[dict exists $names $port]} {
            lappend nets [dict get $names $port]
        } elseif {$port in $top_nets} {
            lappend nets $port
        } else {
            error "port $port of $block has no net in the analog top"
        }
    }
    return [list "X$block $nets $block" $nets]
}

# Some blocks of the analog top, with the wire load of every net between blocks that they reach. others maps
# a block to ports that the bench joins to other nets.
proc blocks::top {netlist blocks {others {}}} {
    variable wired
    set text ""
    set reached {}
    foreach block $blocks {
        lassign [instance $netlist $block $others] line nets
        append text "$line\n"
        lappend reached {*}$nets
    }
    foreach net $wired {
        if {$net in $reached} {append text "Cwire_$net $net 0 {cwire}\n"}
    }
    return $text
}

# Selector, TD and divider: the analog top in standby (pump switches open, vctl held on its capacitor), the
# PFD released and sel from the logic. One run a clock frequency.
proc blocks::timing_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, selector and divider\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".param period=[lindex $runs 0 1] high_extra=[lindex $runs 0 2]\n"
    append text [clock_parts]
    append text "Vdll vdd_dll 0 {vdd}\n"
    append text [top $netlist {bias divider selector pfd pump vcdl buffer}]
    append text "Cstrobe strobe 0 10f\n"
    append text [clock_pin]
    append text [synchronisers {early above below}]
    append text [deck::logic_step reset 1 0 $release]
    foreach {name level} [list pump_enable 0 bias_enable 1 preset 0 search 0 band1 [expr {$band >> 1}] band0 $band trim1 0 trim0 1] {
        append text [deck::logic_level $name [expr {$level & 1}]]
    }
    append text [select_logic $select_delay]
    # At DC the strobe buffer's duty corrector holds strobe off its rails (0.17 V at tt), where ngspice finds no
    # operating point for the selector's strobe input and sampler. line and strobe start low, as they are
    # while clk is low.
    append text ".ic v(vctl)=$vctl v(line)=0 v(strobe)=0\n"
    append text ".option rshunt=1e9\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    set first 1
    foreach run $runs {
        lassign $run name period high_extra stop
        if {!$first} {append text "alterparam period=$period\nalterparam high_extra=$high_extra\nreset\n"}
        set first 0
        append text "tran $step $stop 0 $step\n"
        append text "wrdata $name.txt v(clk) v(clk4) v(sel) v(clkd) v(xselector.clk_mux) v(xselector.clkd_mux)\n"
        append text "+ v(xselector.select) v(xselector.select_bar) v(xselector.mux_clk_stack) v(xselector.mux_clkd_stack)\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}



# A PFD output at a logic level, through a bench buffer
proc blocks::driven_level {name level} {
    return "V${name}_source ${name}_source 0 [expr {$level ? "{vdd}" : "0"}]\nX${name}_buffer ${name}_source $name vdd_bench 0 bench_buffer\n"
}

# Bias and pump at DC. For each band and trim, vctl is swept over the control range with both currents in the
# dump, so the servo settles at each point. pgate is then held through 1 ohm at its settled value and vctl swept
# again with up on and with dn on. The hold is a sum of triangles, one per control point, each worth that
# point's settled pgate at its own vctl and nothing at the others. The sweeps take steps of a fifth of the point
# spacing: with whole steps ngspice fell back to gmin stepping at several points and took more Newton
# iterations in all.
proc blocks::pump_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, bias and pump at DC\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    append text [deck::bench_cells]
    append text [top $netlist {bias pump}]
    append text [synchronisers {above below}]
    foreach {name level} {up 0 upb 1 dn 0 dnb 1} {append text [driven_level $name $level]}
    foreach {name level} {bias_enable 1 pump_enable 1 preset 0 search 0 band1 0 band0 0 trim1 0 trim0 0} {
        append text [deck::logic_level $name $level]
    }
    append text "Vhold vctl 0 [lindex $voltages 0]\n"

    # pgate hold
    set spacing [expr {([lindex $voltages end] - [lindex $voltages 0]) / ([llength $voltages] - 1)}]
    set terms {}
    set index 0
    foreach voltage $voltages {
        append text "Vsettled$index settled$index 0 0\n"
        lappend terms "v(settled$index)*max(0, 1-abs(v(vctl)-$voltage)/$spacing)"
        incr index
    }
    append text "Bpgate pgate_hold 0 V=[join $terms " +\n+ "]\n"
    append text "Rpgate pgate_hold xpump.pgate 1e15\n"
    append text ".option rshunt=1e9\n"

    set sweep "dc Vhold [lindex $voltages 0] [lindex $voltages end] [format %.6g [expr {$spacing / 5}]]"
    append text ".control\nop\n"
    append text "let value = v(vhigh)\necho bias vhigh \$&value\nlet value = v(vhigh_in)\necho bias vhigh_in \$&value\n"
    append text "let value = v(vlow_in)\necho bias vlow_in \$&value\nlet value = v(vlow)\necho bias vlow \$&value\n"
    append text "let value = v(vfast)\necho bias vfast \$&value\nlet value = v(nbias)\necho bias nbias \$&value\n"
    foreach band {0 1 2 3} {
        foreach trim {0 1 2 3} {
            set point "$band $trim"
            append text "alter Vband1 dc=[level $vdd [expr {$band >> 1}]]\nalter Vband0 dc=[level $vdd $band]\n"
            append text "alter Vtrim1 dc=[level $vdd [expr {$trim >> 1}]]\nalter Vtrim0 dc=[level $vdd $trim]\n"
            append text "alter Rpgate=1e15\n$sweep\n"
            append text "let current = i(vhold)\nlet offset = v(xpump.dump)-v(vctl)\nlet gate = v(xpump.pgate)\n"
            set index 0
            foreach voltage $voltages {
                set at [expr {5 * $index}]
                append text "let value = v(vctl)\[$at\]\nlet value_current = current\[$at\]\nlet value_offset = offset\[$at\]\n"
                append text "let value_gate = gate\[$at\]\nalter Vsettled$index dc=\$&value_gate\n"
                append text "echo settled $point \$&value \$&value_current \$&value_offset \$&value_gate\n"
                incr index
            }
            append text "alter Rpgate=1\n"
            foreach {tag on} {up {Vup_source Vupb_source} down {Vdn_source Vdnb_source}} {
                lassign $on high low
                append text "alter $high dc=$vdd\nalter $low dc=0\n$sweep\nlet current = i(vhold)\n"
                set index 0
                foreach voltage $voltages {
                    set at [expr {5 * $index}]
                    append text "let value = v(vctl)\[$at\]\nlet value_current = current\[$at\]\necho $tag $point \$&value \$&value_current\n"
                    incr index
                }
                append text "alter $high dc=0\nalter $low dc=$vdd\n"
            }
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

proc blocks::level {vdd bit} {
    return [expr {$bit & 1 ? $vdd : 0}]
}

# Charge injection: bias, PFD and pump with ref, fbk and clkd on one bench clock, so that every cycle the PFD
# gives equal up and dn pulses as in lock. vctl is held by a source whose current is recorded.
proc blocks::injection_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, pump charge a cycle\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".param period=$period high_extra=0\n"
    append text [clock_parts]
    append text "Vdll vdd_dll 0 {vdd}\n"
    append text [top $netlist {bias pfd pump} {pfd {ref clk fbk clk clkd clk}}]
    append text [synchronisers {above below}]
    append text [deck::logic_step reset 1 0 $release]
    foreach {name level} [list pump_enable 1 bias_enable 1 preset 0 search 0 band1 [expr {$band >> 1}] band0 $band \
        trim1 [expr {$trim >> 1}] trim0 $trim] {
        append text [deck::logic_level $name [expr {$level & 1}]]
    }
    append text "Vhold vctl 0 $vctl\n"
    append text ".option rshunt=1e9\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step $stop 0 $step\n"
    append text "wrdata injection.txt v(clk) i(vhold) v(up) v(dn)\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# The divider alone, on the bench clock and loaded by the logic's clock pin, one run a clock frequency.
proc blocks::divider_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, divider ratio\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".param period=[lindex $runs 0 1] high_extra=0\n"
    append text [clock_parts]
    append text "Vdll vdd_dll 0 {vdd}\n"
    append text [top $netlist {divider}]
    append text [clock_pin]
    append text ".option rshunt=1e9\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    set first 1
    foreach run $runs {
        lassign $run name period stop
        if {!$first} {append text "alterparam period=$period\nreset\n"}
        set first 0
        append text "tran $step $stop 0 $step\nwrdata $name.txt v(clk) v(clk4)\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}
