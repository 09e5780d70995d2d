# Deck text for the loop bench
namespace eval deck {}

# Bench inverter and buffer, which give every bench input a real edge
proc deck::bench_cells {} {
    return {
.subckt bench_inverter in out vdd vss
Np out in vdd vdd pmos_rvt nfin=6 l=20n
Nn out in vss vss nmos_rvt nfin=6 l=20n
.ends bench_inverter

.subckt bench_buffer in out vdd vss
Xfirst in middle vdd vss bench_inverter
Xsecond middle out vdd vss bench_inverter
.ends bench_buffer
}
}

# Bench parts: a clock with 20 ps edges behind 50 ohm and two inverters, and buffered logic levels. The
# kit_buffer clock instead comes from 25 ps edges through a buffer of the kit's BUFx4 sizes, two fins and then
# twelve, whose stiffer output gives the clk port a faster edge than the strobe's.
proc deck::bench_parts {{clock bench}} {
    set text "[bench_cells]\nVbench vdd_bench 0 {vdd}\n"
    switch -- $clock {
        bench {
            append text "Vclock clock_source 0 pulse(0 {vdd} 0 20p 20p {period/2-20p} {period})\n"
            append text "Rclock clock_source clock_pad 50\nXclock clock_pad clk vdd_bench 0 bench_buffer\n"
        }
        kit_buffer {
            append text "Vclock clock_pad 0 pulse(0 {vdd} 0 25p 25p {period/2-25p} {period})\n"
            append text "Nclock_first_p clock_middle clock_pad vdd_bench vdd_bench pmos_rvt nfin=2 l=20n\n"
            append text "Nclock_first_n clock_middle clock_pad 0 0 nmos_rvt nfin=2 l=20n\n"
            append text "Nclock_second_p clk clock_middle vdd_bench vdd_bench pmos_rvt nfin=12 l=20n\n"
            append text "Nclock_second_n clk clock_middle 0 0 nmos_rvt nfin=12 l=20n\n"
        }
        default {error "no bench clock '$clock'"}
    }
    append text "Cclk clk 0 1f\n"
    return $text
}

# A logic input: a step at a given time, buffered so that it reaches the block with a real edge.
proc deck::logic_step {name initial final at} {
    set from [expr {$initial ? "{vdd}" : "0"}]
    set to [expr {$final ? "{vdd}" : "0"}]
    return "V${name}_source ${name}_source 0 pwl(0 $from $at $from [format %.6g [expr {$at + 20e-12}]] $to)\nX${name}_buffer ${name}_source $name vdd_bench 0 bench_buffer\n"
}

proc deck::logic_level {name level} {
    return "V$name $name 0 [expr {$level ? "{vdd}" : "0"}]\n"
}

# The top level with some blocks swapped for stand-ins: models maps a block to the subcircuit and
# parameters that take its place. ports are inner nets brought out as ports after the top's own.
proc deck::top {root name models {ports {}}} {
    set handle [open [file join $root circuits dll.sp]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt dll } $line]} {
            set line [string trimright "[regsub {^\.subckt dll } $line ".subckt $name "] [join $ports]"]
        } elseif {[regexp {^\.ends} $line]} {
            set line ".ends $name"
        }
        lappend lines $line
    }
    return [with_models [join $lines \n] $models {}]
}

proc deck::model {models block} {
    if {[dict exists $models $block]} {return [dict get $models $block]}
    return $block
}

# A deck with some blocks swapped for stand-ins: every instance line that ends in a block of models takes its
# stand-in, and the stand-ins' files are included after the deck's own includes.
proc deck::with_models {text models extra_files} {
    set lines {}
    set heading 1
    foreach line [split $text \n] {
        if {$heading && [llength $lines] > 0 && ![regexp {^\.include } $line]} {
            foreach file $extra_files {lappend lines ".include \"$file\""}
            set heading 0
        }
        if {[regexp {^X\S+ .* (\w+)$} $line -> block] && [dict exists $models $block]} {
            set line "[string range $line 0 end-[string length $block]][dict get $models $block]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# TD: the selector on the bench clock with sel low, its clock shared with the line's and the divider's inputs
# and its outputs loaded by the PFD's inputs and the synchroniser, as in the loop. The strobe is a copy of the
# clock through a bench buffer, strobe_delay late. With stepping "source" the operating point takes source
# stepping alone when Newton fails, which took a run of 3.6 periods at tt from 3.7 to 2.8 CPU-s.
proc deck::selector_td {header netlist setup} {
    dict with setup {}
    set text "* ratstrobe loop bench, TD\n.include \"$header\"\n.include \"$netlist\"\n"
    foreach file $extra_files {append text ".include \"$file\"\n"}
    append text ".param period=$period\n"
    append text [bench_parts]
    append text "Vdll vdd_dll 0 {vdd}\nVsel sel 0 0\n"
    append text "Xselector vdd_dll 0 clk sel strobe ref fbk clkd early [model $models selector]\n"
    foreach {block port} {vcdl in divider clk} {
        append text [blocks::input_load $netlist $block $port ${block}_${port}_load]
        append text "X${block}_${port}_load vdd_dll 0 clk ${block}_${port}_load\n"
    }
    foreach port {ref fbk clkd} {
        append text [blocks::input_load $netlist pfd $port pfd_${port}_load]
        append text "Xpfd_${port}_load vdd_dll 0 $port pfd_${port}_load\nC$port $port 0 {cwire}\n"
    }
    append text "Cearly early 0 1f\n"
    append text "Vstrobe_source strobe_source 0 pulse(0 {vdd} $strobe_delay 20p 20p {period/2-20p} {period})\n"
    append text "Xstrobe_buffer strobe_source strobe vdd_bench 0 bench_buffer\nCstrobe strobe 0 10f\n"
    set source [expr {[dict exists $setup stepping] && [dict get $setup stepping] eq "source"}]
    append text ".option rshunt=1e9 klu[expr {$source ? " gminsteps=0" : ""}]\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\n"
    append text "tran $step [format %.6g $stop] 0 $step\n"
    append text "wrdata td.txt v(clk) v(xselector.clk_mux) v(xselector.clkd_mux)\n"
    append text "quit\n.endc\n.end\n"
    return $text
}

# The closed loop: standby with vctl preset, exit on a fall of clk, then the loop runs alone. With hold set,
# vctl is instead held at that level by a source, Vhold, from the start, and the loop stays open.
proc deck::loop {title header netlist root setup} {
    dict with setup {}
    set held [dict exists $setup hold]
    set text "* $title\n.include \"$header\"\n.include \"$netlist\"\n"
    foreach file $extra_files {append text ".include \"$file\"\n"}
    append text [top $root $top $models [expr {$held ? "vctl" : ""}]]\n
    append text ".param period=$period\n"
    append text [bench_parts [expr {[dict exists $setup clock] ? [dict get $setup clock] : "bench"}]]
    append text "Vdll vdd_dll 0 {vdd}\nCstrobe strobe 0 10f\n"
    append text "Xdll vdd_dll 0 clk sel reset bias_enable pump_enable preset search band1 band0 trim3 trim2 trim1 trim0\n+ strobe clk4 early above below[expr {$held ? " vctl" : ""}] $top\n"
    append text [logic_step reset 1 0 $release]
    append text [logic_step pump_enable 0 1 $exit]
    append text [logic_level bias_enable 1]
    append text [logic_level preset 0]
    append text [logic_level search 0]
    append text [logic_level band1 [expr {($band >> 1) & 1}]]
    append text [logic_level band0 [expr {$band & 1}]]
    append text [logic_level trim3 [expr {($trim >> 3) & 1}]]
    append text [logic_level trim2 [expr {($trim >> 2) & 1}]]
    append text [logic_level trim1 [expr {($trim >> 1) & 1}]]
    append text [logic_level trim0 [expr {$trim & 1}]]
    append text [modulator $root $code $release]
    # With the kit-sized clock buffer the operating point at ff was found only with clk held at its start level.
    set clock_start [expr {[dict exists $setup clock] && [dict get $setup clock] eq "kit_buffer" ? "v(clk)=0" : ""}]
    # The held source's charge is integrated by the simulator itself, in 1 pF. A sum of its sampled current
    # misses the steps that ngspice takes by backward Euler at source corners, by attocoulombs a cycle beside
    # the line's coupling of hundreds.
    if {$held} {
        append text "Vhold vctl 0 $hold\nFcharge 0 held_charge Vhold 1\nCcharge held_charge 0 1p\n"
        if {"$initial$clock_start" ne ""} {append text ".ic $clock_start $initial\n"}
    } else {
        append text ".ic v(xdll.vctl)=$vctl_start $clock_start $initial\n"
    }
    append text ".option rshunt=1e9 $options\n.tran $step $stop 0 $step\n"
    append text ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
    append text "meas tran supply_current avg i(Vdll) from=$exit to=$stop\n"
    append text "print supply_current\n"
    if {$held} {
        append text "wrdata edges.txt v(clk) v(strobe) v(xdll.xselector.clk_mux) v(xdll.xselector.clkd_mux) v(xdll.ref) v(xdll.fbk) v(held_charge)\n"
    } else {
        append text "wrdata edges.txt v(clk) v(strobe) v(xdll.xselector.clk_mux) v(xdll.xselector.clkd_mux) v(xdll.vctl) v(sel) v(xdll.up) v(xdll.dn) v(xdll.ref) v(xdll.fbk)\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# The modulator in Icarus, clocked by clk4, its sel driven back through two inverters.
# The bridge and logic delays are odd fractions of a picosecond because an XSPICE event that lands on the
# time grid or on a source breakpoint can stop ngspice with a time step too small.
proc deck::modulator {root code release} {
    set text "Vmodulator_reset modulator_reset_source 0 pwl(0 0 $release 0 [format %.6g [expr {$release + 20e-12}]] {vdd})\n"
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        append text "Vcode$bit code$bit 0 [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    append text "Alogic_in \[clk4 modulator_reset_source code5 code4 code3 code2 code1 code0\]\n"
    append text "+ \[d_clk4 d_reset_n d_code5 d_code4 d_code3 d_code2 d_code1 d_code0\] logic_in\n"
    append text ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10.13p fall_delay=10.13p)\n"
    append text "Amodulator \[d_clk4 d_reset_n d_code5 d_code4 d_code3 d_code2 d_code1 d_code0\] \[d_sel d_overflow\] modulator\n"
    append text ".model modulator d_cosim(simulation=\"ivlng\" sim_args=\[\"./modulator.vvp\"\] delay=60.31p)\n"
    append text "Alogic_out \[d_sel d_overflow\] \[sel_logic overflow\] logic_out\n"
    append text ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)\n"
    append text "Xsel_buffer sel_logic sel vdd_bench 0 bench_buffer\nCsel sel 0 1f\n"
    return $text
}
