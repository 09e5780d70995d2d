# Random jitter estimate from charge-kick sensitivities and .noise device sources
set noise_here [file dirname [file normalize [info script]]]
source [file join $noise_here deck.tcl]
source [file join $noise_here ngspice.tcl]
unset noise_here

namespace eval noise {
    # Top-level nets of every block port in the noise decks. A port missing here stops the deck, so a new
    # port of a redesigned block is never left floating.
    variable ports {
        bias {vdd vdd_dll vss 0 enable bias_enable nbias nbias pbias pbias vfast vfast vhigh vhigh vlow vlow
              vhigh_in vhigh_in vlow_in vlow_in}
        vcdl {vdd vdd_dll vss 0 in clk vctl vctl nbias nbias pbias pbias band1 band1 band0 band0 out line}
        buffer {vdd vdd_dll vss 0 in line nbias nbias pbias pbias out strobe}
        selector {vdd vdd_dll vss 0 clk clk sel sel strobe strobe ref ref fbk fbk clkd clkd early early}
        pfd {vdd vdd_dll vss 0 ref ref fbk fbk clkd clkd reset reset up up upb upb dn dn dnb dnb}
        divider {vdd vdd_dll vss 0 clk clk clk4 clk4}
        pump {vdd vdd_dll vss 0 up up upb upb dn dn dnb dnb enable pump_enable preset preset band1 band1
              band0 band0 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0
              search search nbias nbias vfast vfast vhigh vhigh vlow vlow
              vhigh_in vhigh_in vlow_in vlow_in vctl vctl above above below below}
    }

    # Reference and feedback paths of the selector with sel high, each net with its edge on a rising clock.
    variable selector_paths {
        ref {clk_bar fall line1 rise line2 fall line3 rise line4 fall line5 rise line6 fall clkd_mux rise
             clkd_pass fall ref rise}
        fbk {strobe_bar fall strobe_mux rise strobe_pass fall fbk rise}
    }

    # The select flop holds either state at DC, so the DC decks hold it where sel high leaves it.
    variable selector_state {select 1 select_bar 0}

    # Wire loads on the top-level nets, as in the loop's top level
    variable wired {nbias pbias vfast vhigh vlow vhigh_in vlow_in ref fbk clkd up upb dn dnb line clk4}

    variable defaults {
        clock_hz 1.6e9 step 2.5e-12 code 32 trim 9 timing_cycles 7 settle_cycles 8 pattern_cycles 4
        shift_target 2e-12 kick_width 1e-12 double_node {} low_hz 10e3 high_hz 800e6
        noise_from 1e3 noise_to 1e9 white_from 3e8 flicker_below 1.1e5
    }
}

# Subcircuit text

proc noise::subcircuit {text name} {
    set name [string tolower $name]
    set inside 0
    set body {}
    foreach line [split [string tolower [string map {"\n+" " "} $text]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return [list $ports [join $body \n]]
        } elseif {$inside && [llength $words] > 0 && ![string match {[*$]*} [lindex $words 0]]} {
            lappend body [regsub {\s*\$.*} $line ""]
        }
    }
    error "the netlist has no subcircuit $name"
}

proc noise::instance {text block} {
    variable ports
    lassign [subcircuit $text $block] names
    set nets {}
    foreach port $names {
        if {![dict exists $ports $block $port]} {error "port $port of $block has no net in the noise decks"}
        lappend nets [dict get $ports $block $port]
    }
    return "X$block [join $nets] $block\n"
}

proc noise::nets_of {body} {
    set nets {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 3} continue
        switch -regexp -- [lindex $words 0] {
            {^n} {lappend nets {*}[lrange $words 1 4]}
            {^[rcvx]} {
                foreach word [lrange $words 1 end] {if {![string match *=* $word]} {lappend nets $word}}
            }
        }
    }
    return [lsort -unique $nets]
}

# The nets an edge passes on its way from a block's in port to its out port. A transistor passes an edge
# from gate to drain, a subcircuit from its in port to its out port.
proc noise::chain {text block} {
    lassign [subcircuit $text $block] names body
    set links {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^n} [lindex $words 0]]} {
            lassign $words name drain gate
            if {$drain ni {vdd vss} && $drain ne $gate} {dict lappend links $gate [list $drain $name]}
        } elseif {[regexp {^x} [lindex $words 0]]} {
            set nets {}
            foreach word [lrange $words 1 end] {if {![string match *=* $word]} {lappend nets $word}}
            set child [lindex $nets end]
            lassign [subcircuit $text $child] child_ports
            set from [lsearch -exact $child_ports in]
            set to [lsearch -exact $child_ports out]
            if {$from < 0 || $to < 0} continue
            dict lappend links [lindex $nets $from] [list [lindex $nets $to] [lindex $words 0]]
        }
    }
    set path {}
    set net in
    while {$net ne "out"} {
        if {![dict exists $links $net]} {error "the edge stops at $net in $block"}
        set next [lsort -unique [lmap link [dict get $links $net] {lindex $link 0}]]
        if {[llength $next] != 1} {error "the edge forks at $net in $block into [join $next {, }]"}
        set net [lindex $next 0]
        if {$net in $path} {error "the edge loops at $net in $block"}
        lappend path $net
    }
    return $path
}

# Nets that two or more of a block's subcircuits share, other than supplies, the block's ports and the
# edge's own nets.
proc noise::shared_nets {text block} {
    lassign [subcircuit $text $block] names body
    set chain [chain $text $block]
    set shared {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^x} [lindex $words 0]]} continue
        set nets [lmap word [lrange $words 1 end-1] {if {[string match *=* $word]} continue; set word}]
        foreach net $nets {
            if {$net in {vdd vss} || $net in $names || $net in $chain} continue
            dict incr counts $net
        }
    }
    if {[info exists counts]} {
        dict for {net count} $counts {if {$count > 1} {lappend shared $net}}
    }
    return $shared
}

# Every timed net: the strobe path through line and buffer, then the selector's two paths, each net with
# its group, its edge on a rising clock, the net that drives it and the output it moves.
proc noise::path_nodes {text} {
    variable ports
    variable selector_paths
    set nodes {}
    set direction rise
    set previous clk
    foreach block {vcdl buffer} {
        set chain [chain $text $block]
        foreach net $chain {
            set direction [expr {$direction eq "rise" ? "fall" : "rise"}]
            set node [expr {$net eq "out" ? [dict get $ports $block out] : "x$block.$net"}]
            lappend nodes [dict create node $node group [expr {$block eq "vcdl" ? "line" : "buffer"}] \
                direction $direction from $previous output strobe]
            set previous $node
        }
    }
    if {$direction ne "rise"} {error "the strobe path inverts the clock"}
    lassign [subcircuit $text selector] selector_ports selector_body
    set selector_nets [nets_of $selector_body]
    foreach {path nets} $selector_paths {
        set previous [expr {$path eq "ref" ? "clk" : "strobe"}]
        foreach {net direction} $nets {
            if {$net ni $selector_nets} {error "the selector has no net $net"}
            set node [expr {$net in $selector_ports ? $net : "xselector.$net"}]
            set group [expr {$net eq "clk_bar" ? "clock_input" : "selector"}]
            lappend nodes [dict create node $node group $group direction $direction from $previous output $path]
            set previous $node
        }
    }
    return $nodes
}

proc noise::shared_nodes {text} {
    set nodes {nbias}
    foreach net [shared_nets $text vcdl] {lappend nodes xvcdl.$net}
    return $nodes
}

# Deck parts

proc noise::wire_loads {} {
    variable wired
    set text ""
    foreach net $wired {append text "Cwire_$net $net 0 {cwire}\n"}
    return $text
}

# The strobe path as the loop has it: bench clock, bias, line, buffer with its 10 fF strobe, selector with
# sel high, PFD released and divider as the clock's and selector's loads, vctl held at lock.
proc noise::path_deck {title setup text} {
    dict with setup {}
    set deck "* $title\n.include \"$header\"\n.include \"$netlist\"\n"
    append deck ".param period=[expr {1.0 / $clock_hz}]\n"
    append deck [deck::bench_parts]
    append deck "Vdll vdd_dll 0 {vdd}\nVctl vctl 0 $vctl\nCstrobe strobe 0 10f\nCearly early 0 1f\n"
    foreach block {bias vcdl buffer selector pfd divider} {append deck [instance $text $block]}
    foreach {name level} [list bias_enable 1 sel 1 reset 0 band1 [expr {$band >> 1 & 1}] band0 [expr {$band & 1}]] {
        append deck [deck::logic_level $name $level]
    }
    append deck [wire_loads]
    if {[dict exists $setup nodesets]} {append deck [dict get $setup nodesets]}
    if {[dict exists $setup initial] && [dict size [dict get $setup initial]] > 0} {
        append deck ".ic [join [lmap {node value} [dict get $setup initial] {string cat "v($node)=$value"}]]\n"
    }
    append deck ".option rshunt=1e9\n"
    return $deck
}

proc noise::timing_deck {setup text} {
    set deck [path_deck "ratstrobe noise, path timing" $setup $text]
    dict with setup {}
    set stop [expr {$timing_cycles / $clock_hz}]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\ntran $step $stop 0 $step\n"
    set vectors [list v(clk) v(strobe)]
    foreach node [path_nodes $text] {lappend vectors "v([dict get $node node])"}
    append deck "wrdata timing.txt [join [lsort -unique $vectors]]\nquit\n.endc\n.end\n"
    return $deck
}

# Each kick is a trapezoid of current into its node, three widths long with one flat.
proc noise::kick_source {index node time charge width} {
    set current [expr {$charge / (2.0 * $width)}]
    set points [list 0 0 $time 0 [expr {$time + $width}] $current [expr {$time + 2 * $width}] $current \
        [expr {$time + 3 * $width}] 0]
    return "Ikick$index 0 $node pwl([join [lmap point $points {format %.6g $point}]])\n"
}

proc noise::kick_deck {setup text kicks stop} {
    set deck [path_deck "ratstrobe noise, charge kicks" $setup $text]
    dict with setup {}
    set index 0
    foreach kick $kicks {
        append deck [kick_source [incr index] [dict get $kick node] [dict get $kick time] [dict get $kick charge] \
            $kick_width]
    }
    append deck ".control\nset wr_singlescale\nset wr_vecnames\ntran $step $stop 0 $step\n"
    append deck "wrdata kicks.txt v(clk) v(strobe) v(ref) v(fbk)\nquit\n.endc\n.end\n"
    return $deck
}

# The blocks at DC with the clock high, so every net of the paths sits where a rising clock leaves it. Each
# net in turn is pulled to vdd/2 through 1 ohm, which puts its driver where the ramp crosses, and the held
# current's noise is written. For the line and buffer a second pass holds the shared bias nets at their
# values as well, which leaves the net's own devices. Blocks downstream of a held net carry none of its
# DC current, so the strobe path and the selector are two decks, and the selector's strobe input comes
# from a bench buffer at vdd.
proc noise::sources_deck {setup text part} {
    variable selector_state
    dict with setup {}
    set deck "* ratstrobe noise, device sources of the $part path\n.include \"$header\"\n.include \"$netlist\"\n"
    append deck ".param period=[expr {1.0 / $clock_hz}]\n"
    append deck [static_clock "{vdd}"]
    append deck "Vdll vdd_dll 0 {vdd}\n"
    if {$part eq "strobe"} {
        set groups {line buffer}
        set shared [shared_nodes $text]
        append deck "Vctl vctl 0 $vctl\nCstrobe strobe 0 10f\n"
        foreach block {bias vcdl buffer} {append deck [instance $text $block]}
        foreach {name level} [list bias_enable 1 band1 [expr {$band >> 1 & 1}] band0 [expr {$band & 1}]] {
            append deck [deck::logic_level $name $level]
        }
        foreach net {nbias pbias vfast vhigh vlow vhigh_in vlow_in line} {append deck "Cwire_$net $net 0 {cwire}\n"}
    } else {
        set groups {selector clock_input}
        set shared {}
        append deck "Vstrobe_source strobe_source 0 {vdd}\n"
        append deck "Xstrobe_buffer strobe_source strobe vdd_bench 0 bench_buffer\n"
        append deck [instance $text selector]
        append deck [deck::logic_level sel 1]
        foreach net {ref fbk clkd} {append deck "Cwire_$net $net 0 {cwire}\n"}
        append deck "Cearly early 0 1f\n"
        foreach {net level} $selector_state {
            append deck "Vstate_$net state_$net 0 [expr {$level ? "{vdd}" : "0"}]\n"
            append deck "Rstate_$net state_$net xselector.$net 1 noisy=0\n"
        }
    }
    set held {}
    set index 0
    foreach node [path_nodes $text] {
        incr index
        if {[dict get $node group] ni $groups} continue
        lappend held $index [dict get $node group]
        append deck "Vhold$index hold$index 0 dc {vdd/2} ac 0\n"
        append deck "Rhold$index hold$index [dict get $node node] 1e12 noisy=0\n"
        append deck "Hsense$index sense$index 0 Vhold$index 1\n"
    }
    set count 0
    foreach net $shared {
        incr count
        append deck "Vshared$count shared$count 0 0\nRshared$count shared$count $net 1e12 noisy=0\n"
    }
    if {[dict exists $setup nodesets]} {append deck [dict get $setup nodesets]}
    append deck ".option rshunt=1e9\n.option sparse\n.control\nset sqrnoise\nset wr_vecnames\nop\n"
    for {set k 1} {$k <= $count} {incr k} {
        append deck "let level = v([lindex $shared $k-1])\nalter Vshared$k dc=\$&level\n"
    }
    set sweep "dec 2 $noise_from $noise_to"
    foreach {k group} $held {
        set passes [expr {$count > 0 ? {full own} : {full}}]
        foreach pass $passes {
            append deck "alter Rhold$k=1\n"
            if {$pass eq "own"} {for {set j 1} {$j <= $count} {incr j} {append deck "alter Rshared$j=1\n"}}
            append deck "op\nlet held = i(Vhold$k)\necho held $k $pass \$&held\n"
            append deck "noise v(sense$k) Vhold$k $sweep\n[spectrum_plot]"
            append deck "wrdata source${k}_$pass.txt onoise_spectrum\n"
            append deck "alter Rhold$k=1e12\n"
            if {$pass eq "own"} {for {set j 1} {$j <= $count} {incr j} {append deck "alter Rshared$j=1e12\n"}}
        }
    }
    append deck "quit\n.endc\n.end\n"
    return $deck
}

# The bench parts with the clock source held at a level
proc noise::static_clock {level} {
    set parts [deck::bench_parts]
    if {![regsub -line {^(Vclock clock_source 0) pulse\(.*\)$} $parts "\\1 $level" parts]} {
        error "the bench clock is no longer a pulse source named Vclock"
    }
    return $parts
}

# Every noise analysis adds a spectrum plot and then a plot of totals, which it leaves current.
proc noise::spectrum_plot {} {
    return "setplot previous\n"
}

# The netlist without MOS capacitors (drain tied to source) for the DC decks. They carry no DC current and
# their channel noise closes inside the device, but from a cold start with the clock high ASAP7 leaves the
# matrix singular at their internal nodes and ngspice's operating point fails.
proc noise::without_capacitors {text} {
    set lines {}
    set dropped 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^n} [lindex $words 0]] && [llength $words] > 5
            && [string equal -nocase [lindex $words 1] [lindex $words 3]]} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    return [list [join $lines \n] $dropped]
}

# A deck's own operating point as .nodeset lines, so that each later one with a net held starts near its
# solution and skips ngspice's slow gmin stepping.
proc noise::nodesets {folder name deck} {
    set start [string first ".control\n" $deck]
    if {$start < 0} {error "deck has no control section"}
    set circuit [string range $deck 0 $start-1]
    return [nodeset_lines [run $folder $name "$circuit.control\nop\nprint all\nquit\n.endc\n.end\n"]]
}

# Node voltages printed by 'print all' after an operating point, as .nodeset lines. Device-internal nodes
# and the decks' own holding nets are left out.
proc noise::nodeset_lines {log} {
    set items {}
    foreach {-> node value} [regexp -all -inline -line {^(\S+) = (\S+)$} $log] {
        if {[string match *#* $node] || [regexp {^(hold|sense|shared)\d*$|^pgate_hold$} $node]} continue
        if {![string is double -strict $value]} {error "operating point of $node is '$value'"}
        lappend items "v($node)=$value"
    }
    if {[llength $items] < 10} {error "the operating point run printed [llength $items] node voltages"}
    set text ""
    for {set k 0} {$k < [llength $items]} {incr k 8} {append text ".nodeset [join [lrange $items $k $k+7]]\n"}
    return $text
}

proc noise::dc_netlist {folder text} {
    set path [file join $folder dc_cells.spice]
    set handle [open $path w]
    puts $handle [lindex [without_capacitors $text] 0]
    close $handle
    return $path
}

# Bias and pump at the lock point. The servo settles with both currents in the dump, its gate is then held
# there, and the noise of the current into the held vctl is written with up on and then with down on.
# Holding the servo's gate leaves out the servo's own noise.
proc noise::pump_deck {setup text} {
    dict with setup {}
    lassign [subcircuit $text pump] pump_ports pump_body
    if {"pgate" ni [nets_of $pump_body]} {error "the pump has no net pgate to hold"}
    set deck "* ratstrobe noise, pump sources\n.include \"$header\"\n.include \"$netlist\"\n"
    append deck ".param period=[expr {1.0 / $clock_hz}]\n"
    append deck [static_clock 0]
    append deck "Vdll vdd_dll 0 {vdd}\n"
    foreach block {bias pump} {append deck [instance $text $block]}
    foreach {name level} {up 0 upb 1 dn 0 dnb 1} {
        append deck "V${name}_source ${name}_source 0 [expr {$level ? "{vdd}" : "0"}]\n"
        append deck "X${name}_buffer ${name}_source $name vdd_bench 0 bench_buffer\n"
    }
    foreach {name level} [list bias_enable 1 pump_enable 1 preset 0 search 0 band1 [expr {$band >> 1 & 1}] \
                              band0 [expr {$band & 1}] trim3 [expr {$trim >> 3 & 1}] trim2 [expr {$trim >> 2 & 1}] \
                              trim1 [expr {$trim >> 1 & 1}] trim0 [expr {$trim & 1}]] {
        append deck [deck::logic_level $name $level]
    }
    append deck "Cabove above 0 1f\nCbelow below 0 1f\n"
    foreach net {nbias pbias vfast vhigh vlow vhigh_in vlow_in up upb dn dnb} {
        append deck "Cwire_$net $net 0 {cwire}\n"
    }
    append deck "Vhold vctl 0 dc $vctl ac 0\nHsense sense 0 Vhold 1\n"
    append deck "Vpgate pgate_hold 0 0\nRpgate pgate_hold xpump.pgate 1e15 noisy=0\n"
    if {[dict exists $setup nodesets]} {append deck [dict get $setup nodesets]}
    append deck ".option rshunt=1e9\n.option sparse\n.control\nset sqrnoise\nset wr_vecnames\nop\n"
    append deck "let level = v(xpump.pgate)\n"
    append deck "alter Vpgate dc=\$&level\nalter Rpgate=1\n"
    set sweep "dec 2 $noise_from $noise_to"
    append deck "alter Vup_source dc=$vdd\nalter Vupb_source dc=0\nop\nlet held = i(Vhold)\necho held up \$&held\n"
    append deck "noise v(sense) Vhold $sweep\n[spectrum_plot]wrdata pump_up.txt onoise_spectrum\n"
    append deck "alter Vup_source dc=0\nalter Vupb_source dc=$vdd\nalter Vdn_source dc=$vdd\nalter Vdnb_source dc=0\n"
    append deck "op\nlet held = i(Vhold)\necho held down \$&held\n"
    append deck "noise v(sense) Vhold $sweep\n[spectrum_plot]wrdata pump_down.txt onoise_spectrum\nquit\n.endc\n.end\n"
    return $deck
}

# Reading results

# Columns of a wrdata file with vector names, as a dict of name to list.
proc noise::read_table {path} {
    if {![file exists $path]} {error "no table $path"}
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {error "table $path has no rows"}
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [lmap name $names {list}]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {error "table $path has a row of [llength $values] values"}
        set index 0
        foreach value $values {
            if {![string is double -strict $value]} {error "table $path holds '$value', not a number"}
            lset columns $index [concat [lindex $columns $index] $value]
            incr index
        }
    }
    set table {}
    foreach name $names column $columns {dict set table $name $column}
    return $table
}

proc noise::column {table name} {
    if {![dict exists $table $name]} {error "the table has no column $name"}
    return [dict get $table $name]
}

proc noise::crossings {times values level direction} {
    if {$direction ni {rise fall}} {error "direction must be rise or fall, not $direction"}
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set upward [expr {$previous_value < $level && $value >= $level}]
            set downward [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $upward) || ($direction eq "fall" && $downward)} {
                lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time)
                                     / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# The first crossing after a time, or an error naming the net.
proc noise::crossing_after {crossings time name} {
    foreach crossing $crossings {if {$crossing >= $time} {return $crossing}}
    error "no edge of $name after [format %.4g $time] s"
}

# A held current echoed by a sources or pump run
proc noise::held_value {log key} {
    set pattern "^held [string map {. \\.} $key] (\\S+)\$"
    if {![regexp -line -- $pattern $log -> value] || ![string is double -strict $value]} {
        error "no held current $key in the log"
    }
    return $value
}

# White level and flicker coefficient of a one-sided spectrum S(f) = white + flicker / f. The white level is
# the mean from white_from up, and the flicker coefficient the mean of (S - white) f below flicker_below.
proc noise::fit_spectrum {frequencies spectrum white_from flicker_below} {
    if {[llength $frequencies] != [llength $spectrum] || [llength $frequencies] < 3} {
        error "a spectrum needs matching frequencies and values, at least three"
    }
    set high {}
    set low {}
    foreach frequency $frequencies value $spectrum {
        if {![string is double -strict $value] || $value < 0} {error "spectrum value '$value' is not a power"}
        if {$frequency >= $white_from} {lappend high $value}
    }
    if {[llength $high] == 0} {error "the spectrum has no point above [format %g $white_from] Hz"}
    set white [expr {[tcl::mathop::+ {*}$high] / [llength $high]}]
    foreach frequency $frequencies value $spectrum {
        if {$frequency < $flicker_below} {lappend low [expr {max(0.0, $value - $white) * $frequency}]}
    }
    if {[llength $low] == 0} {error "the spectrum has no point below [format %g $flicker_below] Hz"}
    return [list $white [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]]
}

proc noise::read_spectrum {path white_from flicker_below} {
    set table [read_table $path]
    return [fit_spectrum [column $table frequency] [column $table onoise_spectrum] $white_from $flicker_below]
}

# Sensitivity integrals

# Integrals of an impulse sensitivity and of its square over a window, the samples joined by straight
# lines and held flat to the window's ends.
proc noise::isf_integrals {times values start stop} {
    if {[llength $times] == 0 || [llength $times] != [llength $values]} {error "an ISF needs samples"}
    if {$stop <= $start} {error "an ISF window must have its end after its start"}
    set points [lsort -real -index 0 [lmap time $times value $values {list $time $value}]]
    set points [linsert $points 0 [list $start [lindex $points 0 1]]]
    lappend points [list $stop [lindex $points end 1]]
    set linear 0.0
    set square 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points $k-1] t1 g1
        lassign [lindex $points $k] t2 g2
        set t1 [expr {max($t1, $start)}]
        set t2 [expr {min($t2, $stop)}]
        if {$t2 <= $t1} continue
        set width [expr {$t2 - $t1}]
        set linear [expr {$linear + $width * ($g1 + $g2) / 2.0}]
        set square [expr {$square + $width * ($g1 * $g1 + $g1 * $g2 + $g2 * $g2) / 3.0}]
    }
    return [list $linear $square]
}

# Edge variance of white current noise of one-sided PSD S through an ISF: the integral of ISF^2 times the
# two-sided PSD S/2 over the window.
proc noise::white_variance {isf_square one_sided} {
    return [expr {$isf_square * $one_sided / 2.0}]
}

# Delay shift per charge from a kicked edge against the clean edge. A positive charge delays a falling
# node and advances a rising one.
proc noise::sensitivity {clean kicked charge} {
    if {$charge == 0} {error "a kick needs a charge"}
    return [expr {($kicked - $clean) / $charge}]
}

# Loop transfer

# Integral of a one-sided PSD (white s^2/Hz plus flicker / f) through the loop, geometrically spaced points.
# line is high-passed, detector low-passed, open passes all.
proc noise::band_variance {kind decay clock_hz white flicker low_hz high_hz {points 4000}} {
    if {$kind ni {line detector open}} {error "transfer must be line, detector or open, not $kind"}
    set high_hz [expr {min($high_hz, $clock_hz / 2.0)}]
    set pi [expr {acos(-1.0)}]
    set ratio [expr {log($high_hz / $low_hz) / ($points - 1)}]
    set total 0.0
    set previous {}
    for {set k 0} {$k < $points} {incr k} {
        set frequency [expr {$low_hz * exp($k * $ratio)}]
        set angle [expr {2.0 * $pi * $frequency / $clock_hz}]
        set re [expr {cos($angle) - 1.0}]
        set im [expr {sin($angle)}]
        set step [expr {($re + $decay) ** 2 + $im ** 2}]
        switch $kind {
            line {set gain [expr {($re * $re + $im * $im) / $step}]}
            detector {set gain [expr {$decay * $decay / $step}]}
            open {set gain 1.0}
        }
        set value [expr {$gain * ($white + $flicker / $frequency)}]
        if {$previous ne ""} {
            set total [expr {$total + ($frequency - $previous_frequency) * ($value + $previous) / 2.0}]
        }
        set previous $value
        set previous_frequency $frequency
    }
    return $total
}

# The per-edge white jitter as the model takes it: sigma^2 a cycle is a one-sided PSD 2 sigma^2 / Fclk.
proc noise::edge_psd {sigma clock_hz} {
    return [expr {2.0 * $sigma * $sigma / $clock_hz}]
}

# Worst of a list, with its index
proc noise::worst {values} {
    if {[llength $values] == 0} {error "no values to pick the worst of"}
    set index 0
    for {set k 1} {$k < [llength $values]} {incr k} {
        if {[lindex $values $k] > [lindex $values $index]} {set index $k}
    }
    return [list $index [lindex $values $index]]
}

# Runs

proc noise::settings {setup} {
    variable defaults
    set setup [dict merge $defaults $setup]
    foreach key {header netlist folder vdd vctl band decay td reset_delay} {
        if {![dict exists $setup $key]} {error "the noise estimate needs $key"}
    }
    return $setup
}

proc noise::read_file {path} {
    if {![file exists $path]} {error "no file $path"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc noise::run {folder name text} {
    return [ngspice::finish $folder $name [ngspice::run $folder $name $text]]
}

# KLU gives wrong .noise results, so the noise decks ask for Sparse and their logs must show it. Each held
# net's operating point starts from nothing, and source stepping alone found them at ss in an eighth of the
# time that gmin stepping took, with the same currents and spectra. Where it finds none, the deck runs again
# as written.
proc noise::run_noise {folder name text} {
    set fast [string map {".option sparse\n" ".option sparse gminsteps=0\n"} $text]
    if {$fast eq $text || [catch {run $folder $name $fast} log]} {
        set log [run $folder $name $text]
    }
    if {![regexp {Using SPARSE} $log] || [regexp {Using KLU} $log]} {
        error "ngspice run $name did not solve .noise with Sparse; see [file join $folder $name run.log]"
    }
    return $log
}

# Window of every node in a steady cycle: from the crossing of the net that drives it to its own crossing,
# both at vdd/2 and measured from the clock's rise. Also the clock's phase in its period and the delays of
# the three timed outputs.
proc noise::timing {setup text} {
    dict with setup {}
    run $folder timing [timing_deck $setup $text]
    set table [read_table [file join $folder timing timing.txt]]
    set times [column $table time]
    set level [expr {$vdd / 2.0}]
    set period [expr {1.0 / $clock_hz}]
    set clocks [crossings $times [column $table v(clk)] $level rise]
    # The fifth clock edge is the first whose strobe edge has settled within a few hundredths of a ps.
    if {[llength $clocks] < 7} {error "the timing run has [llength $clocks] clock edges"}
    set clock [lindex $clocks 4]
    set windows {}
    set reached [dict create clk $clock]
    foreach node [path_nodes $text] {
        set from [dict get $node from]
        if {![dict exists $reached $from]} {error "$from is reached before it is timed"}
        set start [dict get $reached $from]
        set name [dict get $node node]
        set stop [crossing_after [crossings $times [column $table v($name)] $level [dict get $node direction]] \
            $start $name]
        if {$stop - $start > 0.4 * $period} {
            set late [format %.1f [expr {($stop - $start) * 1e12}]]
            error "$name crosses $late ps after $from, so its edge is not the one expected"
        }
        dict set reached $name $stop
        lappend windows [dict merge $node [dict create start [expr {$start - $clock}] stop [expr {$stop - $clock}]]]
    }
    set delays {}
    foreach window $windows {
        set name [dict get $window node]
        if {$name in {strobe ref fbk}} {dict set delays $name [dict get $window stop]}
    }
    if {[dict size $delays] != 3} {error "the paths do not end at strobe, ref and fbk"}
    set phase [expr {$clock - $period * floor($clock / $period)}]
    return [list $windows $delays $phase]
}

proc noise::sources {setup text windows} {
    dict unset setup nodesets
    dict set setup netlist [dc_netlist [dict get $setup folder] $text]
    set logs {}
    foreach part {strobe selector} {
        set deck [sources_deck $setup $text $part]
        set part_setup [dict replace $setup nodesets [nodesets [dict get $setup folder] ${part}_start $deck]]
        dict set logs $part [run_noise [dict get $setup folder] ${part}_sources [sources_deck $part_setup $text $part]]
    }
    set index 0
    set result {}
    foreach window $windows {
        incr index
        set part [expr {[dict get $window group] in {line buffer} ? "strobe" : "selector"}]
        set log [dict get $logs $part]
        set passes [expr {[regexp -line "^held $index own " $log] ? {full own} : {full}}]
        foreach pass $passes {
            lassign [read_spectrum [file join [dict get $setup folder] ${part}_sources source${index}_$pass.txt] \
                [dict get $setup white_from] [dict get $setup flicker_below]] white flicker
            dict set window ${pass}_white $white
            dict set window ${pass}_flicker $flicker
        }
        if {"own" ni $passes} {
            dict set window own_white [dict get $window full_white]
            dict set window own_flicker [dict get $window full_flicker]
        }
        # A falling net draws current out of its holding source, a rising one pushes current into it.
        set held [held_value $log "$index full"]
        set sign [expr {[dict get $window direction] eq "fall" ? -1 : 1}]
        if {$sign * $held < 1e-9} {
            error "[dict get $window node] held at vdd/2 draws [format %.3g $held] A,\
                so its driver is not the one a rising clock turns on"
        }
        dict set window current [expr {abs($held)}]
        lappend result $window
    }
    return $result
}

proc noise::pump {setup text} {
    dict unset setup nodesets
    dict set setup netlist [dc_netlist [dict get $setup folder] $text]
    dict set setup nodesets [nodesets [dict get $setup folder] pump_start [pump_deck $setup $text]]
    dict with setup {}
    set log [run_noise $folder pump [pump_deck $setup $text]]
    set result {}
    foreach side {up down} {
        set held [held_value $log $side]
        lassign [read_spectrum [file join $folder pump pump_$side.txt] $white_from $flicker_below] white flicker
        dict set result $side [dict create current $held white $white flicker $flicker]
    }
    return $result
}

# The subcircuit of the instance that drives each net of a block's chain, empty where a transistor does.
proc noise::drivers {text block} {
    lassign [subcircuit $text $block] names body
    set drivers {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^x} [lindex $words 0]]} continue
        set nets {}
        foreach word [lrange $words 1 end] {if {![string match *=* $word]} {lappend nets $word}}
        set child [lindex $nets end]
        lassign [subcircuit $text $child] child_ports
        set to [lsearch -exact $child_ports out]
        if {$to >= 0} {dict set drivers [lindex $nets $to] $child}
    }
    return [lmap net [chain $text $block] {expr {[dict exists $drivers $net] ? [dict get $drivers $net] : ""}}]
}

# Nets of the line that are not kicked, as a dict of node to {before after weight}: the kicked nets of the
# same direction on either side and the weight of the later one. A net is inside a run of like stages when the
# stage that drives it, the one before and the one after are instances of one subcircuit. Inside the run the
# second line's nets gave white terms within 4 % of each other for each direction at ss, the run's first and
# last net apart, so of each run the first pair, the last pair and every fourth pair between are kicked, and
# the others take the straight line between their kicked neighbours of the same direction, or the nearer one
# at the run's ends.
proc noise::thinning {text windows} {
    set chain [chain $text vcdl]
    set drivers [drivers $text vcdl]
    set line_windows [lmap window $windows {expr {[dict get $window group] eq "line" ? $window : [continue]}}]
    if {[llength $line_windows] != [llength $chain]} {error "the line has [llength $chain] nets but [llength $line_windows] windows"}
    set inside {}
    for {set k 1} {$k < [llength $chain] - 1} {incr k} {
        set kind [lindex $drivers $k]
        if {$kind ne "" && [lindex $drivers $k-1] eq $kind && [lindex $drivers $k+1] eq $kind} {lappend inside $k}
    }
    set unkicked {}
    set count [llength $inside]
    set kicked {}
    foreach k $inside position [lsearch -all $inside *] {
        if {$position % 8 < 2 || $position >= $count - 2} {lappend kicked $k}
    }
    foreach k $inside {
        if {$k in $kicked} continue
        set direction [dict get [lindex $line_windows $k] direction]
        set before ""
        set after ""
        foreach other $kicked {
            if {[dict get [lindex $line_windows $other] direction] ne $direction} continue
            if {$other < $k} {set before $other} elseif {$after eq ""} {set after $other}
        }
        if {$before eq "" && $after eq ""} {error "no kicked net of the line falls and rises as [dict get [lindex $line_windows $k] node]"}
        if {$before eq ""} {set before $after}
        if {$after eq ""} {set after $before}
        set weight [expr {$after == $before ? 0.0 : double($k - $before) / ($after - $before)}]
        dict set unkicked [dict get [lindex $line_windows $k] node] \
            [list [dict get [lindex $line_windows $before] node] [dict get [lindex $line_windows $after] node] $weight]
    }
    return $unkicked
}

# Kicks for the nets that were not kicked, each with the sensitivities on the straight line between its
# neighbours' single kicks and the middle of its own window.
proc noise::interpolated_kicks {windows kicks unkicked} {
    set single {}
    foreach kick $kicks {
        if {![dict exists $kick double]} {dict set single [dict get $kick node] $kick}
    }
    set result $kicks
    foreach window $windows {
        set node [dict get $window node]
        if {![dict exists $unkicked $node]} continue
        lassign [dict get $unkicked $node] before after weight
        foreach neighbour [list $before $after] {
            if {![dict exists $single $neighbour]} {error "$node takes its sensitivity from $neighbour, which was not kicked"}
        }
        set kick [dict create node $node output [dict get $window output] interpolated 1 \
            offset [expr {([dict get $window start] + [dict get $window stop]) / 2.0}]]
        foreach key {isf carry_isf} {
            set low [dict get $single $before $key]
            set high [dict get $single $after $key]
            dict set kick $key [expr {$low + $weight * ($high - $low)}]
        }
        lappend result $kick
    }
    return $result
}

# Kick times: one kick at the middle of each node's window, each in its own clock cycle and each followed by a
# clean cycle. A kick on the line moves the next cycle's edge as well, by up to a quarter of its own shift at
# ss and 1.6 GHz, so that cycle is kept free to measure it. Kicks on the feedback path may not share a cycle
# with those on the strobe path, which move fbk too, but kicks on the reference path share cycles with either.
# The divider's load repeats every pattern_cycles clock cycles, so the clean delay of each cycle comes from
# cycles of its own phase before the first kick and after the last, where two whole patterns are left clean.
proc noise::plan {setup windows phase} {
    dict with setup {}
    set period [expr {1.0 / $clock_hz}]
    # The first net of the line is kicked twice unless another is named.
    if {$double_node eq ""} {
        foreach window $windows {
            if {[dict get $window group] eq "line"} {set double_node [dict get $window node]; break}
        }
    }
    set alone {}
    set shared {}
    set feedback {}
    set skipped [expr {[dict exists $setup unkicked] ? [dict get $setup unkicked] : {}}]
    foreach window $windows {
        dict with window {}
        if {[dict exists $skipped $node]} continue
        set kick [dict create node $node output $output charge [expr {$shift_target * $current}] \
            offset [expr {($start + $stop) / 2.0}]]
        switch $output {
            strobe {lappend alone $kick}
            fbk {lappend feedback $kick}
            ref {lappend shared $kick}
        }
        if {$node eq $double_node} {
            lappend alone [dict replace $kick charge [expr {2.0 * $shift_target * $current}] double 1]
        }
    }
    set alone [concat $alone $feedback]
    set kicks {}
    set cycle $settle_cycles
    for {set k 0} {$k < max([llength $alone], [llength $shared])} {incr k} {
        foreach side [list $alone $shared] {
            if {$k >= [llength $side]} continue
            set kick [lindex $side $k]
            dict set kick cycle $cycle
            dict set kick time [expr {$cycle * $period + $phase + [dict get $kick offset]}]
            lappend kicks $kick
        }
        incr cycle 2
    }
    set tail {}
    for {set j 0} {$j < 2 * $pattern_cycles} {incr j} {lappend tail [expr {$cycle + $j}]}
    return [list $kicks $tail [expr {$cycle + 2 * $pattern_cycles}]]
}

# Clean delay of every cycle: for each phase of the pattern, a straight line from its last cycle before
# the first kick to its first cycle of the tail, which follows a slow drift such as the buffer's duty
# corrector settling. The floor is the largest error of that line on the tail's second pattern.
proc noise::clean_delays {delays settle pattern tail} {
    if {[llength $tail] != 2 * $pattern} {error "the tail must hold two whole patterns"}
    if {$settle < $pattern + 1} {error "the run must settle for more than one pattern"}
    set clean {}
    set floor 0.0
    for {set cycle 0} {$cycle < [lindex $tail end] + 1} {incr cycle} {
        set phase [expr {($cycle - $settle) % $pattern}]
        set first [expr {$settle - $pattern + $phase}]
        set last [lindex $tail [expr {($phase - ([lindex $tail 0] - $settle)) % $pattern}]]
        set slope [expr {([lindex $delays $last] - [lindex $delays $first]) / double($last - $first)}]
        set value [expr {[lindex $delays $first] + $slope * ($cycle - $first)}]
        lappend clean $value
        if {$cycle >= [lindex $tail $pattern]} {
            set floor [expr {max($floor, abs($value - [lindex $delays $cycle]))}]
        }
    }
    return [list $clean $floor]
}

# Delay of each cycle's output edge: the crossing nearest its clock edge plus the steady delay, which must
# lie within a quarter period of it.
proc noise::cycle_delays {crossings clocks delay period} {
    set delays {}
    foreach clock $clocks {
        set best {}
        foreach crossing $crossings {
            if {$best eq "" || abs($crossing - $clock - $delay) < abs($best - $clock - $delay)} {set best $crossing}
        }
        if {$best eq "" || abs($best - $clock - $delay) > 0.25 * $period} {
            error "no output edge near [format %.4g [expr {$clock + $delay}]] s"
        }
        lappend delays [expr {$best - $clock}]
    }
    return $delays
}

proc noise::kicks {setup text windows delays phase} {
    dict with setup {}
    lassign [plan $setup $windows $phase] kicks tail cycles
    set period [expr {1.0 / $clock_hz}]
    set stop [expr {$cycles * $period + $phase + [dict get $delays strobe] + 0.25 * $period}]
    run $folder kicks [kick_deck $setup $text $kicks $stop]
    return [kick_shifts $setup [read_table [file join $folder kicks kicks.txt]] $kicks $tail $cycles $delays]
}

# Each kick's shift of its own cycle's edge and of the next, against the clean delay of that cycle.
proc noise::kick_shifts {setup table kicks tail cycles delays} {
    dict with setup {}
    set period [expr {1.0 / $clock_hz}]
    set times [column $table time]
    set level [expr {$vdd / 2.0}]
    set clocks [crossings $times [column $table v(clk)] $level rise]
    if {[llength $clocks] < $cycles} {error "the kick run has [llength $clocks] clock edges of $cycles"}
    set clocks [lrange $clocks 0 $cycles-1]
    set measured {}
    set floor 0.0
    foreach output {strobe ref fbk} {
        set edges [crossings $times [column $table v($output)] $level rise]
        set all [cycle_delays $edges $clocks [dict get $delays $output] $period]
        lassign [clean_delays $all $settle_cycles $pattern_cycles $tail] clean output_floor
        set floor [expr {max($floor, $output_floor)}]
        dict set measured $output [lmap value $all reference $clean {expr {$value - $reference}}]
    }
    set results {}
    foreach kick $kicks {
        set deviations [dict get $measured [dict get $kick output]]
        set cycle [dict get $kick cycle]
        set charge [dict get $kick charge]
        dict set kick shift [lindex $deviations $cycle]
        dict set kick carry [lindex $deviations $cycle+1]
        dict set kick isf [sensitivity 0.0 [lindex $deviations $cycle] $charge]
        dict set kick carry_isf [sensitivity 0.0 [lindex $deviations $cycle+1] $charge]
        lappend results $kick
    }
    return [list $results $floor]
}

# Shift of the doubled kick over twice that of its single twin, 1 where the kicks stay linear.
proc noise::linearity {kicks} {
    foreach kick $kicks {
        if {![dict exists $kick double]} continue
        foreach twin $kicks {
            if {[dict exists $twin double] || [dict get $twin node] ne [dict get $kick node]
                || [dict get $twin offset] != [dict get $kick offset]} continue
            if {[dict get $twin shift] == 0} {error "the doubled kick's twin moved no edge"}
            return [expr {[dict get $kick shift] / (2.0 * [dict get $twin shift])}]
        }
    }
    error "no doubled kick with a single twin"
}

# Combination

# Per node: the ISF integrals from its kicks, or 1/I across the window where there are none. The sign of
# the held-current ISF follows the node's direction.
proc noise::node_terms {window kicks} {
    dict with window {}
    set times {}
    set values {}
    set carries {}
    foreach kick $kicks {
        if {[dict get $kick node] ne $node || [dict exists $kick double]} continue
        if {[dict exists $kick interpolated]} {set between 1}
        lappend times [dict get $kick offset]
        lappend values [dict get $kick isf]
        lappend carries [dict get $kick carry_isf]
    }
    if {[llength $times] == 0} {
        set times [list [expr {($start + $stop) / 2.0}]]
        set values [list [expr {($direction eq "fall" ? 1.0 : -1.0) / $current}]]
        set carries {0.0}
        set origin held
    } elseif {[info exists between]} {
        set origin interpolated
    } else {
        set origin kicked
    }
    # Noise in one cycle moves that cycle's edge and the next one's.
    lassign [isf_integrals $times $values $start $stop] linear square
    lassign [isf_integrals $times $carries $start $stop] carry_linear carry_square
    set linear [expr {$linear + $carry_linear}]
    set square [expr {$square + $carry_square}]
    set white [white_variance $square $full_white]
    set shared_flicker [expr {max(0.0, $full_flicker - $own_flicker)}]
    return [dict create linear $linear square $square white $white own_flicker [expr {$linear ** 2 * $own_flicker}] \
        shared_root [expr {abs($linear) * sqrt($shared_flicker)}] origin $origin]
}

# Per group: white variance an edge and the one-sided flicker coefficient of its delay (s^2). Each net's own
# devices add as independent, and the shared bias nets' share adds in phase over the group's nets.
proc noise::groups {windows kicks} {
    set result {}
    foreach group {line buffer selector clock_input} {
        set white 0.0
        set own 0.0
        set shared 0.0
        set origins {}
        foreach window $windows {
            if {[dict get $window group] ne $group} continue
            set terms [node_terms $window $kicks]
            set white [expr {$white + [dict get $terms white]}]
            set own [expr {$own + [dict get $terms own_flicker]}]
            set shared [expr {$shared + [dict get $terms shared_root]}]
            lappend origins [dict get $terms origin]
        }
        dict set result $group [dict create white $white flicker [expr {$own + $shared ** 2}] \
            origin [join [lsort -unique $origins] ,]]
    }
    return $result
}

# Pump: the charge of one cycle's pulses is white current noise over the on time, and its flicker moves the
# charge slowly. Both reach the strobe as the detector's input over the pump current. The side with the
# larger time noise is taken, and the model's PSD is the larger of the two.
proc noise::pump_terms {pump setup} {
    dict with setup {}
    set share [expr {$code / 64.0}]
    set on_time [expr {2.0 * $share * (1.0 - $share) * $td + 2.0 * $reset_delay}]
    set sides {up down}
    set time_psds {}
    set time_flickers {}
    foreach side $sides {
        set current [expr {abs([dict get $pump $side current])}]
        if {$current <= 0} {error "the pump's $side current is zero"}
        lappend time_psds [expr {[dict get $pump $side white] * $on_time / $clock_hz / ($current * $current)}]
        lappend time_flickers [expr {$on_time * $on_time * [dict get $pump $side flicker] / ($current * $current)}]
    }
    lassign [worst $time_psds] index time_psd
    lassign [worst [lmap side $sides {dict get $pump $side white}]] -> psd
    return [dict create psd $psd on_time $on_time side [lindex $sides $index] time_psd $time_psd \
        time_flicker [lindex $time_flickers $index]]
}

proc noise::jitter {setup groups pump_terms} {
    dict with setup {}
    set figures {}
    foreach {group kind} {line line buffer line selector detector clock_input detector} {
        set white [edge_psd [expr {sqrt([dict get $groups $group white])}] $clock_hz]
        set flicker [dict get $groups $group flicker]
        dict set figures $group [expr {sqrt([band_variance $kind $decay $clock_hz $white $flicker $low_hz $high_hz])}]
    }
    dict set figures pump [expr {sqrt([band_variance detector $decay $clock_hz [dict get $pump_terms time_psd] \
        [dict get $pump_terms time_flicker] $low_hz $high_hz])}]
    set total 0.0
    dict for {group value} $figures {set total [expr {$total + $value * $value}]}
    dict set figures total [expr {sqrt($total)}]
    return $figures
}

# The model's noise parameters. Flicker of the reference path and of the pump has no key in the model and
# is left out of it.
proc noise::parameters {groups pump_terms} {
    set line_white [expr {sqrt([dict get $groups line white] + [dict get $groups buffer white])}]
    set reference [expr {sqrt([dict get $groups selector white] + [dict get $groups clock_input white])}]
    return [dict create line_white $line_white \
        line_flicker [expr {[dict get $groups line flicker] + [dict get $groups buffer flicker]}] \
        pump_current [dict get $pump_terms psd] reference $reference]
}

# The whole estimate at one corner. With kick 0 the sensitivities are 1/I across each window.
proc noise::estimate {setup} {
    set setup [settings $setup]
    dict with setup {}
    file mkdir $folder
    set text [read_file $netlist]
    set started [clock milliseconds]
    set steps {}
    # The transient decks start from the operating point of the same deck without its MOS capacitors.
    set dc [dict replace $setup netlist [dc_netlist $folder $text]]
    dict set setup nodesets [nodesets $folder path_start [timing_deck $dc $text]]
    lassign [timing $setup $text] windows delays phase
    dict set steps timing [expr {[clock milliseconds] - $started}]
    set windows [sources $setup $text $windows]
    dict set steps sources [expr {[clock milliseconds] - $started}]
    set pump [pump $setup $text]
    dict set steps pump [expr {[clock milliseconds] - $started}]
    set kicks {}
    set floor {}
    set linear {}
    if {[dict exists $setup kick] && [dict get $setup kick]} {
        set unkicked [thinning $text $windows]
        lassign [kicks [dict replace $setup unkicked $unkicked] $text $windows $delays $phase] kicks floor
        dict set steps kicks [expr {[clock milliseconds] - $started}]
        set linear [linearity $kicks]
        if {$linear < 0.8 || $linear > 1.25} {
            set ratio [format %.3f [expr {2 * $linear}]]
            error "a doubled kick moved its edge $ratio times as far, so the kicks are not linear"
        }
        if {$floor > 0.1 * $shift_target} {
            set miss [format %.3f [expr {$floor * 1e12}]]
            error "the clean delays miss the last clean cycles of the kick run by $miss ps"
        }
        set kicks [interpolated_kicks $windows $kicks $unkicked]
    }
    set groups [groups $windows $kicks]
    set pump_terms [pump_terms $pump $setup]
    set figures [jitter $setup $groups $pump_terms]
    return [dict create windows $windows kicks $kicks floor $floor linearity $linear groups $groups pump $pump \
        pump_terms $pump_terms figures $figures parameters [parameters $groups $pump_terms] delays $delays steps $steps \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Figures as the bench prints them, each an estimate from sensitivities and device noise.
proc noise::report {result} {
    set lines {}
    dict for {group value} [dict get $result figures] {
        set name [expr {$group eq "total" ? "jitter_estimate_total_ps" : "jitter_${group}_ps"}]
        lappend lines [format "%s = %.4f" $name [expr {$value * 1e12}]]
    }
    dict for {key value} [dict get $result parameters] {lappend lines [format "noise_%s = %.6g" $key $value]}
    if {[dict get $result floor] ne ""} {
        lappend lines [format "noise_kick_floor_ps = %.4f" [expr {[dict get $result floor] * 1e12}]]
        lappend lines [format "noise_kick_linearity = %.4f" [dict get $result linearity]]
    }
    return [join $lines \n]
}
