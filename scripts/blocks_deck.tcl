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
    variable top_nets {clk sel reset bias_enable pump_enable preset search band1 band0 trim3 trim2 trim1 trim0
        strobe clk4 early above below nbias pbias vfast vhigh vlow vhigh_in vlow_in ref fbk clkd up upb dn dnb vctl line}
    variable renamed {
        bias {enable bias_enable}
        pump {enable pump_enable}
        vcdl {in clk out line}
        buffer {in line out strobe}
    }
    variable wired {nbias pbias vfast vhigh vlow vhigh_in vlow_in ref fbk clkd up upb dn dnb vctl line}
    variable trims {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    # the trim nearest trim 1 of the earlier two-bit trim, at which the other bands' currents are measured
    variable reference_trim 9
}

# The pump's DC decks by name, each with its bands and trims: band 0 at every trim, and the other bands at the
# reference trim, from which the rest of the table is composed.
proc blocks::pump_settings {} {
    variable trims
    variable reference_trim
    return [dict create pump_trims [dict create bands 0 trims $trims] pump_bands [dict create bands {1 2 3} trims $reference_trim]]
}

# The {band trim} pairs of some decks as pump_settings gives them
proc blocks::setting_pairs {decks} {
    set pairs {}
    dict for {name deck} $decks {
        foreach band [dict get $deck bands] {
            foreach trim [dict get $deck trims] {lappend pairs [list $band $trim]}
        }
    }
    return $pairs
}

# Instance line of a block, and its nets
proc blocks::instance {netlist block {others {}}} {
    variable top_nets
    variable renamed
    set names [expr {[dict exists $renamed $block] ? [dict get $renamed $block] : {}}]
    if {[dict exists $others $block]} {set names [dict merge $names [dict get $others $block]]}
    set nets {}
    foreach port [ports $netlist $block] {
        if {[dict exists $names $port]} {
            lappend nets [dict get $names $port]
        } elseif {$port eq "vdd"} {
            lappend nets vdd_dll
        } elseif {$port eq "vss"} {
            lappend nets 0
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
# The selector runs at 2.4 GHz with the clock high 8 ps longer than half a period, the input duty error that
# the timing budget allows, and at 2 GHz for TD. sel follows each clk4 rise by about 200 ps. The strobe
# follows the clock by 380 ps, the line's delay at band 0 and 0.40 V at tt.
proc blocks::timing_setup {vdd step} {
    return [dict create step $step release 1e-9 band 0 vctl [format %.6g [expr {0.40 * $vdd / 0.70}]] strobe_delay 380e-12 \
        select_delay 171.37p runs [list [list window 416.667e-12 8e-12 5e-9] [list td 500e-12 0 2.5e-9]]]
}

proc blocks::timing_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, selector and divider\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".param period=[lindex $runs 0 1] high_extra=[lindex $runs 0 2]\n"
    append text [clock_parts]
    append text "Vdll vdd_dll 0 {vdd}\n"
    # The strobe comes from a copy of the bench clock delayed by strobe_delay, through a bench buffer, in
    # place of line and buffer, which held a third of the deck's devices and took two thirds of its time. Its
    # figures moved by 0.32 ps at most (the clock's high time, from the line's load on clk gone) and the
    # select slack by 0.03 ps at tt. The line's first two stages alone as the load on clk moved them more.
    append text [top $netlist {bias divider selector pfd pump}]
    append text "Vstrobe_source strobe_source 0 pulse(0 {vdd} $strobe_delay 20p 20p {period/2-20p} {period})\n"
    append text "Xstrobe_buffer strobe_source strobe vdd_bench 0 bench_buffer\nCwire_strobe strobe 0 {cwire}\n"
    append text "Cstrobe strobe 0 10f\n"
    append text [clock_pin]
    append text [synchronisers {early above below}]
    append text [deck::logic_step reset 1 0 $release]
    foreach {name level} [list pump_enable 0 bias_enable 1 preset 0 search 0 band1 [expr {$band >> 1}] band0 $band trim3 1 trim2 0 trim1 0 trim0 1] {
        append text [deck::logic_level $name [expr {$level & 1}]]
    }
    append text [select_logic $select_delay]
    append text ".ic v(vctl)=$vctl\n"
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
        append text "+ v(ref) v(up) v(dn) v(reset) v(xpfd.released)\n"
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
# iterations in all. With bands or trims given the deck holds those alone, and only a deck that holds band 0
# prints the bias's levels.
proc blocks::pump_deck {header netlist setup} {
    set bands {0 1 2 3}
    set trims $blocks::trims
    dict with setup {}
    set text "* ratstrobe blocks bench, bias and pump at DC\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    append text [deck::bench_cells]
    append text [top $netlist {bias pump}]
    append text [synchronisers {above below}]
    foreach {name level} {up 0 upb 1 dn 0 dnb 1} {append text [driven_level $name $level]}
    foreach {name level} {bias_enable 1 pump_enable 1 preset 0 search 0 band1 0 band0 0 trim3 0 trim2 0 trim1 0 trim0 0} {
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
    set source [expr {[dict exists $setup stepping] && [dict get $setup stepping] eq "source"}]
    append text ".option rshunt=1e9[expr {$source ? " gminsteps=0" : ""}]\n"

    set sweep "dc Vhold [lindex $voltages 0] [lindex $voltages end] [format %.6g [expr {$spacing / 5}]]"
    # The settled sweep and the standby sweep run from the top down, where the sweeps before them ended. From
    # the bottom up, band 0 at trim 4 at ff, started from trim 3's solution, found another at the first point
    # with 60 uA into vctl. With restart set, each setting starts from a reset and every sweep runs from the
    # bottom up instead. That mends the same case, but with the balance servo left open the reset's operating
    # points at ff ran for over 12 minutes, so it is the later fallback.
    set restart [expr {[dict exists $setup restart] && [dict get $setup restart]}]
    set last [expr {5 * ([llength $voltages] - 1)}]
    set settled_sweep [expr {$restart ? $sweep :
        "dc Vhold [lindex $voltages end] [lindex $voltages 0] [format %.6g [expr {-$spacing / 5}]]"}]
    append text ".control\nop\n"
    if {0 in $bands} {
        append text "let value = v(vhigh)\necho bias vhigh \$&value\nlet value = v(vhigh_in)\necho bias vhigh_in \$&value\n"
        append text "let value = v(vlow_in)\necho bias vlow_in \$&value\nlet value = v(vlow)\necho bias vlow \$&value\n"
        append text "let value = v(vfast)\necho bias vfast \$&value\nlet value = v(nbias)\necho bias nbias \$&value\n"
    }
    foreach band $bands {
        foreach trim $trims {
            set point "$band $trim"
            if {$restart} {append text "reset\n"}
            append text "alter Vband1 dc=[level $vdd [expr {$band >> 1}]]\nalter Vband0 dc=[level $vdd $band]\n"
            append text "alter Vtrim3 dc=[level $vdd [expr {$trim >> 3}]]\nalter Vtrim2 dc=[level $vdd [expr {$trim >> 2}]]\n"
            append text "alter Vtrim1 dc=[level $vdd [expr {$trim >> 1}]]\nalter Vtrim0 dc=[level $vdd $trim]\n"
            append text "alter Rpgate=1e15\n$settled_sweep\n"
            append text "let current = i(vhold)\nlet offset = v(xpump.dump)-v(vctl)\nlet gate = v(xpump.pgate)\n"
            set index 0
            foreach voltage $voltages {
                set at [expr {$restart ? 5 * $index : $last - 5 * $index}]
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
    if {[dict exists $setup standby] && [dict get $setup standby]} {append text [standby_steps $vdd $voltages [expr {!$restart}]]}
    append text "quit\n.endc\n.end\n"
    return $text
}

# Bias and pump at DC in one sweep of vctl: a copy of bias and pump for every band, trim and switch state, each
# pump with vctl from the swept source through a source of its own whose current is read. The settled copy
# of a band and trim has both currents in the dump, so its servo settles, and the copies with up on and with
# dn on take its pgate through an ideal copy and 1 ohm. Every pump has a bias of its own, since 49 pumps on
# one bias moved vhigh by 28 mV. bands and trims limit the copies as in the pump deck. With standby set,
# a copy in standby and two with the preset closed, vctl held 10 mV either side of vfast, follow. The deck
# prints the lines of the pump deck. With stepping "source", ngspice goes to source stepping alone when
# Newton fails. At tt the operating point took 6 s so, against 90 s with gmin stepping first, but at ff
# source stepping found none, and the deck then prints "no operating point" and stops.
proc blocks::pump_copies_deck {header netlist setup} {
    set bands {0 1 2 3}
    set trims $blocks::trims
    dict with setup {}
    set standby [expr {[dict exists $setup standby] && [dict get $setup standby]}]
    set text "* ratstrobe blocks bench, bias and pump at DC\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    append text [deck::bench_cells]
    append text [deck::logic_level bias_enable 1]
    foreach {state levels} {settled {0 1 0 1} up {1 0 0 1} down {0 1 1 0}} {
        foreach name {up upb dn dnb} level $levels {append text [driven_level ${name}_$state $level]}
    }
    foreach name {band1 band0 trim3 trim2 trim1 trim0 search preset pump_enable} {
        foreach level {0 1} {append text [deck::logic_level ${name}_$level $level]}
    }
    append text "Vsweep vsweep 0 [lindex $voltages 0]\n"
    set bias_outputs [lmap port [ports $netlist bias] {expr {$port in {vdd vss enable} ? [continue] : $port}}]
    set copies {}
    foreach band $bands {
        foreach trim $trims {
            foreach state {settled up down} {lappend copies [list ${state}_${band}_$trim $state $band $trim 1 0]}
        }
    }
    if {$standby} {
        lappend copies {standby settled 0 9 0 0} {preset_low settled 0 9 0 1} {preset_high settled 0 9 0 1}
    }
    foreach copy $copies {
        lassign $copy name state band trim enable preset
        # The first copy takes the bias's own nets, whose levels the deck prints.
        set suffix [expr {$name eq [lindex $copies 0 0] ? "" : "_$name"}]
        set outputs [concat {*}[lmap port $bias_outputs {list $port $port$suffix}]]
        append text [regsub {^X(\S+)} [lindex [instance $netlist bias [dict create bias $outputs]] 0] "X\\1$suffix"]\n
        set pins [dict merge $outputs [dict create up up_$state upb upb_$state dn dn_$state dnb dnb_$state \
            enable pump_enable_$enable preset preset_$preset search search_0 band1 band1_[expr {$band >> 1 & 1}] \
            band0 band0_[expr {$band & 1}] trim3 trim3_[expr {$trim >> 3 & 1}] trim2 trim2_[expr {$trim >> 2 & 1}] \
            trim1 trim1_[expr {$trim >> 1 & 1}] trim0 trim0_[expr {$trim & 1}] vctl vctl_$name above above_$name below below_$name]]
        append text [regsub {^X(\S+)} [lindex [instance $netlist pump [dict create pump $pins]] 0] "X\\1_$name"]\n
        if {[string match preset_* $name]} {
            append text "Bhold_$name hold_$name 0 V=v(vfast)[expr {$name eq "preset_low" ? "-" : "+"}]0.01\n"
            append text "Vhold_$name vctl_$name hold_$name 0\n"
        } else {
            append text "Vhold_$name vctl_$name vsweep 0\n"
        }
        if {$state ne "settled"} {
            append text "Epgate_$name pgate_hold_$name 0 xpump_settled_${band}_$trim.pgate 0 1\n"
            append text "Rpgate_$name pgate_hold_$name xpump_$name.pgate 1\n"
        }
    }
    append text ".option rshunt=1e9 klu[expr {$stepping eq "source" ? " gminsteps=0" : ""}]\n"
    set spacing [expr {([lindex $voltages end] - [lindex $voltages 0]) / ([llength $voltages] - 1)}]
    append text ".control\nop\nlet solved = 0\nif length(v(vsweep)) > 0\n  let solved = 1\nend\n"
    append text "if solved = 0\n  echo no operating point\n  quit\nend\n"
    append text "dc Vsweep [lindex $voltages 0] [lindex $voltages end] [format %.6g [expr {$spacing / 5}]]\n"
    if {0 in $bands} {
        foreach name {vhigh vhigh_in vlow_in vlow vfast nbias} {
            append text "let value = v($name)\[0\]\necho bias $name \$&value\n"
        }
    }
    foreach band $bands {
        foreach trim $trims {
            set index 0
            foreach voltage $voltages {
                set at [expr {5 * $index}]
                set copy ${band}_$trim
                append text "let value = v(vsweep)\[$at\]\nlet value_current = i(vhold_settled_$copy)\[$at\]\n"
                append text "let value_offset = v(xpump_settled_$copy.dump)\[$at\]-v(vsweep)\[$at\]\n"
                append text "let value_gate = v(xpump_settled_$copy.pgate)\[$at\]\n"
                append text "echo settled $band $trim \$&value \$&value_current \$&value_offset \$&value_gate\n"
                foreach state {up down} {
                    append text "let value_current = i(vhold_${state}_$copy)\[$at\]\necho $state $band $trim \$&value \$&value_current\n"
                }
                incr index
            }
        }
    }
    if {$standby} {
        set index 0
        foreach voltage $voltages {
            set at [expr {5 * $index}]
            append text "let value = v(vsweep)\[$at\]\nlet value_current = i(vhold_standby)\[$at\]\necho standby \$&value \$&value_current\n"
            incr index
        }
        foreach name {preset_low preset_high} {
            append text "let value = v(vctl_$name)\[0\]\nlet value_current = i(vhold_$name)\[0\]\necho preset \$&value \$&value_current\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Steps after the pump deck's sweeps: the pump in standby with its switches open, the current into the held
# vctl at each control point from a sweep as the pump deck's, then with the preset closed the current with
# vctl held 10 mV either side of vfast, whose slope gives the preset's time constant.
proc blocks::standby_steps {vdd voltages {downward 0}} {
    set text "alter Rpgate=1e15\nalter Vpump_enable dc=0\n"
    append text "alter Vband1 dc=0\nalter Vband0 dc=0\nalter Vtrim3 dc=$vdd\nalter Vtrim2 dc=0\nalter Vtrim1 dc=0\n"
    append text "alter Vtrim0 dc=$vdd\n"
    set spacing [expr {([lindex $voltages end] - [lindex $voltages 0]) / ([llength $voltages] - 1)}]
    set last [expr {5 * ([llength $voltages] - 1)}]
    if {$downward} {
        append text "dc Vhold [lindex $voltages end] [lindex $voltages 0] [format %.6g [expr {-$spacing / 5}]]\n"
    } else {
        append text "dc Vhold [lindex $voltages 0] [lindex $voltages end] [format %.6g [expr {$spacing / 5}]]\n"
    }
    set index 0
    foreach voltage $voltages {
        set at [expr {$downward ? $last - 5 * $index : 5 * $index}]
        append text "let value = v(vctl)\[$at\]\nlet value_current = i(vhold)\[$at\]\necho standby \$&value \$&value_current\n"
        incr index
    }
    append text "alter Vpreset dc=$vdd\n"
    foreach side {-1 1} {
        append text "let value = v(vfast) + [expr {$side * 0.01}]\nalter Vhold dc=\$&value\nop\n"
        append text "let value = v(vctl)\nlet value_current = i(vhold)\necho preset \$&value \$&value_current\n"
    }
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
        trim3 [expr {$trim >> 3}] trim2 [expr {$trim >> 2}] trim1 [expr {$trim >> 1}] trim0 $trim] {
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

# The devices of a block that one of its ports drives, and those the first ones drive, as a subcircuit
# with the block's supplies and that port. It stands for the block's input where the block itself would
# cost more than the bench it loads. Subcircuits inside the block are opened, their devices named by
# instance.
proc blocks::input_load {netlist block port name} {
    set handle [open $netlist]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set bodies [dict create]
    set inside ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {\s\$\s.*$} $line {}]]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [string tolower [lindex $words 1]]
            dict set bodies $inside [dict create ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*] lines {}]
        } elseif {[string equal -nocase [lindex $words 0] .ends]} {
            set inside ""
        } elseif {$inside ne "" && [llength $words] > 0} {
            dict with bodies $inside {lappend lines $words}
        }
    }
    set block [string tolower $block]
    if {![dict exists $bodies $block]} {error "$netlist has no subcircuit $block"}
    set supplies [lrange [dict get $bodies $block ports] 0 1]
    lassign [flatten $bodies $block {} ""] devices capacitors
    set driven {}
    set kept {}
    foreach level {1 2} {
        set gates [expr {$level == 1 ? [list $port] : $driven}]
        foreach device $devices {
            if {[lindex $device 2] in $gates && $device ni $kept} {
                lappend kept $device
                if {[lindex $device 1] ni [concat $supplies $port]} {lappend driven [lindex $device 1]}
            }
        }
    }
    if {[llength $kept] == 0} {error "no device of $block has its gate on $port"}
    set nets [lsort -unique [concat {*}[lmap device $kept {lrange $device 1 4}]]]
    set body [join [lmap device $kept {join $device}] \n]
    foreach capacitor $capacitors {
        if {[lindex $capacitor 1] in $nets && [lindex $capacitor 1] ni [concat $supplies $port]} {
            append body \n[join $capacitor]
        }
    }
    return ".subckt $name [join $supplies] $port\n$body\n.ends $name\n"
}

# The transistors and capacitors of a subcircuit with every instance inside it opened, as lists of words.
# nets maps the subcircuit's ports to the nets they take, and prefix names its own devices and nodes.
proc blocks::flatten {bodies subckt nets prefix} {
    set devices {}
    set capacitors {}
    set ports [dict get $bodies $subckt ports]
    foreach words [dict get $bodies $subckt lines] {
        set kind [string toupper [string index [lindex $words 0] 0]]
        set count [dict get {N 4 C 2 X 0} [expr {$kind in {N C X} ? $kind : "X"}]]
        if {$kind ni {N C X}} continue
        if {$kind eq "X"} {
            set inner [string tolower [lindex [lsearch -all -inline -not -glob $words *=*] end]]
            if {![dict exists $bodies $inner]} continue
            set inner_nets {}
            foreach inner_port [dict get $bodies $inner ports] node [lrange $words 1 end-1] {
                if {$inner_port eq ""} break
                dict set inner_nets $inner_port [map_node $node $nets $prefix]
            }
            lassign [flatten $bodies $inner $inner_nets $prefix[string tolower [lindex $words 0]]_] inner_devices inner_capacitors
            lappend devices {*}$inner_devices
            lappend capacitors {*}$inner_capacitors
            continue
        }
        set device [lindex $words 0]
        set mapped [list [string index $device 0]$prefix[string range $device 1 end]]
        foreach node [lrange $words 1 $count] {lappend mapped [map_node $node $nets $prefix]}
        lappend mapped {*}[lrange $words [expr {$count + 1}] end]
        if {$kind eq "N"} {lappend devices $mapped} else {lappend capacitors $mapped}
    }
    return [list $devices $capacitors]
}

proc blocks::map_node {node nets prefix} {
    if {[dict exists $nets $node]} {return [dict get $nets $node]}
    if {$prefix eq ""} {return $node}
    return $prefix$node
}

# One copy of the strobe path, the line and the buffer, as the loop joins them: its own bench clock, vctl,
# band levels and supply, and the strobe loaded by the selector's strobe input and 10 fF. Every net of the
# copy ends in its name. A port that the bias drives joins the deck's one bias.
proc blocks::line_path {netlist name supply vctl band} {
    set clock [regexp -all -inline -line {^(?:Vclock|Rclock|Xclock|Cclk) .*$} [deck::bench_parts]]
    if {[llength $clock] != 4} {error "the bench clock is no longer a source, a resistor, a buffer and a load"}
    set text [string map [list clock_source clock_source_$name clock_pad clock_pad_$name " clk " " clk_$name "] \
        [join [lmap line $clock {regsub {^(\S+)} $line "\\1_$name"}] \n]]\n
    set joined [dict create \
        vcdl [dict create vdd $supply in clk_$name vctl vctl_$name band1 band1_$name band0 band0_$name out line_$name] \
        buffer [dict create vdd $supply in line_$name out strobe_$name]]
    foreach block {vcdl buffer} {
        append text [regsub {^X(\S+)} [lindex [instance $netlist $block $joined] 0] "X\\1_$name"]\n
    }
    append text "Cline_$name line_$name 0 {cwire}\n"
    append text "Xstrobe_input_$name vdd_dll 0 strobe_$name selector_strobe_input\nCstrobe_$name strobe_$name 0 10f\n"
    # The selector's and the divider's clock inputs, which the line's clock drives in the loop. Without the
    # selector's, band 3's delay at tt read 0.08 to 0.49 ps short between 0.35 and 0.50 V.
    append text "Xclock_selector_$name vdd_dll 0 clk_$name selector_clock_input\n"
    append text "Xclock_divider_$name vdd_dll 0 clk_$name divider_clock_input\n"
    append text "Vctl_$name vctl_$name 0 $vctl\n"
    foreach {bit level} [list band1 [expr {$band >> 1 & 1}] band0 [expr {$band & 1}]] {
        append text [deck::logic_level ${bit}_$name $level]
    }
    return $text
}

# Copies of the strobe path at one clock, one a point, each {name vctl band supply}, all in one transient
# from the operating point. Each copy has its own clock and its own supply source, so that a supply can move
# with the bias and vctl held. The bench runs one copy a deck, since sixteen copies in one deck took about
# twice as long a copy, every copy's edges setting the step and the Newton iterations of all. A bias net that the line or the buffer takes is held by a source at its level
# in bias_levels, the bias's operating point, since the bias in each deck cost a quarter of a one-copy run
# and moved no delay by 0.1 ps.
proc blocks::line_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, line and buffer at [format %.4g [expr {1e-9 / $period}]] GHz\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text ".param period=$period\n"
    append text [deck::bench_cells]
    append text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    set taken [concat [ports $netlist vcdl] [ports $netlist buffer]]
    foreach port [ports $netlist bias] {
        if {$port ni $taken || $port in {vdd vss}} continue
        if {![dict exists $bias_levels $port]} {error "the line or the buffer takes $port, whose level the bias did not give"}
        append text "V$port $port 0 [dict get $bias_levels $port]\nCwire_$port $port 0 {cwire}\n"
    }
    append text [input_load $netlist selector strobe selector_strobe_input]
    append text [input_load $netlist selector clk selector_clock_input]
    append text [input_load $netlist divider clk divider_clock_input]
    set vectors {}
    foreach point $points {
        lassign $point name vctl band supply
        if {$supply == $vdd} {
            set net vdd_dll
        } else {
            set net vdd_$name
            append text "V$net $net 0 $supply\n"
        }
        append text [line_path $netlist $name $net $vctl $band]
        lappend vectors v(clk_$name) v(strobe_$name)
    }
    # KLU took 14 % less time than Sparse on one copy. With solver sparse the deck takes Sparse, which found the
    # operating point of band 1 near vhigh at ff where KLU found none with either stepping.
    set source [expr {[dict exists $setup stepping] && [dict get $setup stepping] eq "source"}]
    set sparse [expr {[dict exists $setup solver] && [dict get $setup solver] eq "sparse"}]
    append text ".option rshunt=1e9[expr {$sparse ? "" : " klu"}][expr {$source ? " gminsteps=0" : ""}]\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    # A deck by source stepping alone leaves out ngspice's last resort, a transient of 10 us, since its
    # fallback decks keep it.
    if {$source} {append text "optran 1 0 1 0 10u 0\n"}
    append text "tran $step [format %.6g $stop] 0 $step\n"
    append text "wrdata line.txt [join $vectors]\n"
    append text "quit\n.endc\n.end\n"
    return $text
}


# The decks a line run tries in turn: source stepping alone with KLU, then with Sparse, then gmin stepping
# first with each solver.
proc blocks::line_decks {header netlist setup} {
    return [lmap change {{stepping source} {stepping source solver sparse} {} {solver sparse}} {
        line_deck $header $netlist [dict merge $setup $change]
    }]
}

# The lock pattern as the mismatch bench drives it: cycles as {sel offset}, the feedback placed at TD/2 and at 0
# after the clock edge with sel low, then at TD/2 and TD with sel high, one select change between them, one
# cycle a period of 500 ps. TD is rounded to 2.5 ps, so that every edge of the pattern sits on that grid. Each
# cycle's window runs from lead before its clock edge to 150 ps after TD, by when its charge has settled, and
# the run ends 5 ps after the last window.
proc blocks::lock_pattern_setup {td} {
    set td [expr {round($td / 2.5e-12) * 2.5e-12}]
    if {$td <= 0} {error "TD of [format %.4g $td] s gives no lock pattern"}
    set period 500e-12
    set lead 100e-12
    set first_edge 150e-12
    set cycles [list [list 0 [expr {$td / 2}]] {0 0} [list 1 [expr {$td / 2}]] [list 1 $td]]
    set starts {}
    for {set k 0} {$k < [llength $cycles]} {incr k} {lappend starts [expr {$first_edge + $k * $period}]}
    set windows [lmap start $starts {expr {$start - $lead}}]
    set window [expr {$lead + $td + 150e-12}]
    return [dict create td $td period $period cycles $cycles starts $starts windows $windows window $window \
        hold_open 20e-12 reset_fall 10e-12 release 80e-12 stop [expr {[lindex $windows end] + $window + 5e-12}]]
}

# Edges of a lock-pattern input, {rise width} pairs with 20 ps edges, through 50 ohm and a bench buffer
proc blocks::pattern_input {name pulses} {
    return "V${name}_source ${name}_source 0 [mismatch_deck::edges $pulses]\nR$name ${name}_source ${name}_pad 50\nX${name}_buffer ${name}_pad $name vdd_bench 0 bench_buffer\n"
}

# Bias, pump and PFD as the pattern decks hold them, all but the band and trim inputs and the source
# of vctl's hold. The PFD is held in reset until reset_fall, so that through the operating point the pump's
# switches stay as it holds them and the balance servo settles with both currents in the dump. It leaves reset
# on the first rise of clkd. vctl is held from the node hold through a switch that opens at hold_open, and is
# then on the pump's own capacitor. Without a pattern every input holds its level at the start of the pattern,
# on the same nodes, for the operating points without offsets. The bias and the pump come first, so that they
# draw the same offsets as in the seed decks, which hold no PFD.
proc blocks::pattern_circuit {netlist {pattern {}}} {
    set text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    append text [deck::bench_cells]
    append text [top $netlist {bias pump pfd}]
    append text [synchronisers {above below}]
    if {[dict size $pattern] == 0} {
        foreach name {ref fbk clkd} {
            append text "V${name}_source ${name}_source 0 0\nR$name ${name}_source ${name}_pad 50\nX${name}_buffer ${name}_pad $name vdd_bench 0 bench_buffer\n"
        }
        append text "Vreset_source reset_source 0 {vdd}\nXreset_buffer reset_source reset vdd_bench 0 bench_buffer\n"
        set control 1
    } else {
        foreach key {td period cycles starts windows window release reset_fall hold_open} {
            if {![dict exists $pattern $key]} {error "the lock pattern has no $key"}
            set $key [dict get $pattern $key]
        }
        # Every input falls at one time in each cycle, midway between the cycle's window and the next, so that
        # the PFD rearms in one burst of time steps rather than three. With falls apart each input falls half a
        # period after it rises, as in the mismatch bench.
        set references {}
        set feedbacks {}
        set delayed [list [list $release 80e-12]]
        set apart [expr {[dict exists $pattern falls] && [dict get $pattern falls] eq "apart"}]
        foreach cycle $cycles cycle_start $starts window_start $windows {
            lassign $cycle select offset
            set fall [expr {$window_start + ($window + $period) / 2 - $cycle_start}]
            if {$apart} {
                lappend references [list [expr {$cycle_start + $select * $td}] [expr {$period / 2}]]
                lappend feedbacks [list [expr {$cycle_start + $offset}] [expr {$period / 2}]]
                lappend delayed [list [expr {$cycle_start + $td}] [expr {$period / 2}]]
                continue
            }
            lappend references [list [expr {$cycle_start + $select * $td}] [expr {$fall - $select * $td}]]
            lappend feedbacks [list [expr {$cycle_start + $offset}] [expr {$fall - $offset}]]
            lappend delayed [list [expr {$cycle_start + $td}] [expr {$fall - $td}]]
        }
        append text [pattern_input ref $references] [pattern_input fbk $feedbacks] [pattern_input clkd $delayed]
        append text [deck::logic_step reset 1 0 $reset_fall]
        set control "pwl(0 1 [format %.6g $hold_open] 1 [format %.6g [expr {$hold_open + 1e-12}]] 0)"
    }
    foreach {name level} {bias_enable 1 pump_enable 1 preset 0 search 0} {append text [deck::logic_level $name $level]}
    append text "Shold hold vctl hold_control 0 hold_switch\nVhold_control hold_control 0 $control\n"
    append text ".model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e16\n"
    return $text
}

# Band and trim inputs as {name level} pairs, most significant bit first
proc blocks::setting_bits {band trim} {
    return [list band1 [expr {$band >> 1 & 1}] band0 [expr {$band & 1}] trim3 [expr {$trim >> 3 & 1}] \
        trim2 [expr {$trim >> 2 & 1}] trim1 [expr {$trim >> 1 & 1}] trim0 [expr {$trim & 1}]]
}

# One seed of the bias and pump with offsets, the switches held as the PFD holds them in reset, in one DC sweep
# of vctl across vlow and on across vhigh, which gives each comparator's trip. One sweep carries both windows,
# joined by steps of at most 20 mV, since each sweep starts with gmin stepping (about 0.8 s at tt). The middles
# of the windows are the ends of the control range, where the seed's lock-pattern runs take their nodesets for
# the bias and the pump from the sweep's points. The deck writes the comparators' outputs to sweep.txt and every
# node to sweep.raw. Its result holds the deck's text and the sweep's indices of the middles.
proc blocks::seed_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, bias and pump with offsets, seed $seed\n.option seed=$seed\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    append text [deck::bench_cells]
    append text [top $netlist {bias pump}]
    append text [synchronisers {above below}]
    foreach {name level} {up 0 upb 1 dn 0 dnb 1} {append text [driven_level $name $level]}
    foreach {name level} [concat {bias_enable 1 pump_enable 1 preset 0 search 0} [setting_bits $band $trim]] {
        append text [deck::logic_level $name $level]
    }
    set values [sweep_values [dict get $windows below] [dict get $windows above] 0.02]
    set middles {}
    foreach name {below above} {
        lassign [dict get $windows $name] first last step
        set middle [format %.6g [expr {$first + round(($last - $first) / $step / 2) * $step}]]
        set at [lsearch -exact -real $values $middle]
        if {$at < 0} {error "the sweep holds no point at the middle of the $name window"}
        lappend middles $at
    }
    set corners {}
    foreach value $values index [lsearch -all $values *] {lappend corners $index $value}
    append text "Vsweep sweep 0 0\nBramp ramp 0 V=pwl(v(sweep), [join $corners {, }])\nVhold vctl ramp 0\n"
    append text ".option rshunt=1e9\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    # ngspice's last resort for an operating point, a transient of 10 us, is left out. It found no point of any
    # seed at tt, ss and ff that the other methods missed, and with the balance servo left open one deck spent
    # 64 s in it before failing where it fails in 2.3 s without.
    append text "optran 1 1 1 0 10u 0\n"
    set last [expr {[llength $values] - 1}]
    # A sweep from the top down meets each comparator's flip from the other side. Newton from the point
    # before lost its way at a flip for some seeds, and every stepping method then failed from there, where
    # an operating point of that flip alone was found at once.
    set reverse [expr {[dict exists $setup direction] && [dict get $setup direction] eq "reverse"}]
    append text [expr {$reverse ? "dc Vsweep $last 0 -1\n" : "dc Vsweep 0 $last 1\n"}]
    append text "wrdata sweep.txt v(vctl) v(below) v(vlow) v(above) v(vhigh)\n"
    append text "set filetype=ascii\nwrite sweep.raw\n"
    append text "quit\n.endc\n.end\n"
    return [dict create text $text middles $middles]
}

# The pattern decks' circuit without offsets, an operating point at each control point written to
# operating_point_N.txt, N counted from 0 in the order given. They give the seeds' pattern runs their nodesets
# for the PFD and the bench's inputs, which the seed decks do not hold.
proc blocks::pattern_points_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, lock pattern's operating points without offsets, band $band, trim $trim\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text [pattern_circuit $netlist]
    foreach {name level} [setting_bits $band $trim] {append text [deck::logic_level $name $level]}
    append text "Vhold hold 0 [lindex $points 0]\n"
    append text ".option rshunt=1e9\n"
    append text ".control\n"
    set index 0
    foreach vctl $points {
        append text "alter Vhold dc=$vctl\nop\nprint all > operating_point_$index.txt\n"
        incr index
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Nodesets of a seed's pattern run: every node of the operating point without offsets, at the seed's own value
# where its sweep holds the node
proc blocks::pattern_nodesets {nominal swept} {
    if {[dict size $nominal] == 0} {error "no operating point without offsets"}
    set merged [dict create]
    set shared 0
    dict for {node value} $nominal {
        if {[dict exists $swept $node]} {
            dict set merged $node [dict get $swept $node]
            incr shared
        } else {
            dict set merged $node $value
        }
    }
    if {$shared == 0} {error "the seed's sweep holds no node of the pattern's circuit"}
    return $merged
}

# The bias, the pump and the PFD in the lock pattern at one control point, the pump at the pattern's band and
# trim, vctl held at the point until hold_open. With a seed the deck sets it before the corner, since
# signoff's header carries a seed of its own and ngspice keeps the first. The time step follows the charge on
# the nets' wire capacitors (chgtol, charge_tolerance), which places the steps on the edges, up to a largest
# step between them. A fixed step of 2.5 ps gave seed 1 at tt an up/down error of 0.0327 at the bottom of
# the range, against 0.0464 and 0.0504 at 1.25 and 0.625 ps, and 0.0503 to 0.0507 with a charge tolerance of
# 1e-18 C and largest steps of 5 to 20 ps. With method the deck names its integration method. The deck writes
# pattern.txt.
proc blocks::pattern_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, lock pattern at $vctl V, band $band, trim $trim"
    append text [expr {$seed eq "" ? ", without offsets\n" : ", seed $seed\n.option seed=$seed\n"}]
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text [pattern_circuit $netlist $pattern]
    foreach {name level} [setting_bits $band $trim] {append text [deck::logic_level $name $level]}
    append text "Vhold hold 0 $vctl\n"
    if {[info exists nodeset]} {append text $nodeset}
    append text ".option rshunt=1e9 chgtol=$charge_tolerance[expr {[info exists method] ? " method=$method" : ""}]\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "optran 1 1 1 0 10u 0\n"
    append text "tran 2.5e-12 [format %.6g [dict get $pattern stop]] 0 $largest\n"
    append text "wrdata pattern.txt v(ref) v(fbk) v(vctl)\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# The points of one sweep through two windows, each {first last step}, joined by steps of at most a given size.
proc blocks::sweep_values {low high largest} {
    lassign $low first last step
    lassign $high high_first high_last high_step
    if {$high_first <= $last} {error "the windows overlap"}
    set values {}
    set count [expr {int(round(($last - $first) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {lappend values [format %.6g [expr {$first + $k * $step}]]}
    set gaps [expr {int(ceil(($high_first - $last) / $largest - 1e-9))}]
    for {set k 1} {$k < $gaps} {incr k} {lappend values [format %.6g [expr {$last + $k * ($high_first - $last) / $gaps}]]}
    set count [expr {int(round(($high_last - $high_first) / $high_step))}]
    for {set k 0} {$k <= $count} {incr k} {lappend values [format %.6g [expr {$high_first + $k * $high_step}]]}
    return $values
}

# The bias from enable, loaded by the pump in standby, and a copy of nbias as the line takes it (2 fins,
# 60 nm) into a held drain, whose current is recorded.
proc blocks::startup_deck {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe blocks bench, bias start-up\n"
    append text ".include \"$header\"\n.include \"$netlist\"\n"
    append text "Vbench vdd_bench 0 {vdd}\nVdll vdd_dll 0 {vdd}\n"
    append text [deck::bench_cells]
    append text [top $netlist {bias pump}]
    append text [synchronisers {above below}]
    foreach {name level} {up 0 upb 1 dn 0 dnb 1} {append text [driven_level $name $level]}
    append text [deck::logic_step bias_enable 0 1 $enable]
    foreach {name level} {pump_enable 0 preset 0 search 0 band1 0 band0 0 trim3 1 trim2 0 trim1 0 trim0 1} {
        append text [deck::logic_level $name $level]
    }
    append text "Vhold vctl 0 $vctl\n"
    append text "Vprobe probe 0 {vdd/2}\nNprobe probe nbias 0 0 nmos_rvt nfin=2 l=60n\n"
    append text ".option rshunt=1e9\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step $stop 0 $largest\nwrdata startup.txt v(bias_enable) i(vprobe)\n"
    append text "quit\n.endc\n.end\n"
    return $text
}
