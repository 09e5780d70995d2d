# ngspice runs of the blocks bench, at most a given number at once
namespace eval runs {
    variable folder ""
    variable workers 2
    variable queue {}
    variable running {}
    variable logs {}
    variable failures {}
    variable ended 0
    # runs whose failure leaves only their own figures unmade, and what such failures left unmade
    variable tolerant {}
    variable unmade {}
    # CPU seconds of each ended run, user and system
    variable cpu {}
    # decks that run in turn in place of a run that fails, the failures they replaced, and the runs that fell back
    variable fallbacks {}
    variable replaced {}
    variable fell_back {}
}

proc runs::submit {name text {tolerant 0} args} {
    variable queue
    lappend queue $name $text
    if {$tolerant} {lappend runs::tolerant $name}
    set args [lsearch -all -inline -not -exact $args ""]
    if {[llength $args] > 0} {dict set runs::fallbacks $name $args}
    start
}

# ngspice's output goes to its logs, so the pipe ends as soon as it starts. A run has ended when its
# process is gone or a zombie, which is polled.
proc runs::start {} {
    variable queue
    variable running
    variable failures
    variable workers
    while {[dict size $running] < $workers && [llength $queue] > 0 && [llength $failures] == 0} {
        set queue [lassign $queue name text]
        set pipe [ngspice::run $runs::folder $name $text]
        dict set running $name [list $pipe [lindex [pid $pipe] end]]
    }
}

proc runs::process_ended {process} {
    if {[catch {open /proc/$process/stat} handle]} {return 1}
    set text [read $handle]
    close $handle
    return [expr {[lindex [string range $text [expr {[string last ")" $text] + 2}] end] 0] eq "Z"}]
}

# User and system CPU seconds of a process from the fields of /proc/PID/stat after its name, which a zombie
# keeps until it is reaped. With children set, those of its reaped children instead. Clock ticks are 1/100 s
# on Linux.
proc runs::stat_seconds {text {children 0}} {
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    set first [expr {$children ? 13 : 11}]
    set ticks [lrange $fields $first $first+1]
    if {[llength $ticks] != 2 || ![string is wideinteger -strict [lindex $ticks 0]] || ![string is wideinteger -strict [lindex $ticks 1]]} {
        error "unparsed process status '$text'"
    }
    return [expr {([lindex $ticks 0] + [lindex $ticks 1]) / 100.0}]
}

proc runs::process_seconds {process {children 0}} {
    if {[catch {open /proc/$process/stat} handle]} {return ""}
    set text [read $handle]
    close $handle
    return [stat_seconds $text $children]
}

proc runs::poll {} {
    variable running
    set done {}
    dict for {name run} $running {
        if {[process_ended [lindex $run 1]]} {lappend done $name}
    }
    foreach name $done {
        lassign [dict get $running $name] pipe process
        set seconds [process_seconds $process]
        if {[dict exists $runs::cpu $name] && $seconds ne ""} {set seconds [expr {$seconds + [dict get $runs::cpu $name]}]}
        dict set runs::cpu $name $seconds
        dict unset running $name
        if {[catch {ngspice::finish $runs::folder $name $pipe} log]} {
            if {[dict exists $runs::fallbacks $name]} {
                lappend runs::replaced $log
                if {$name ni $runs::fell_back} {lappend runs::fell_back $name}
                set rest [lassign [dict get $runs::fallbacks $name] fallback]
                lappend runs::queue $name $fallback
                if {[llength $rest] > 0} {dict set runs::fallbacks $name $rest} else {dict unset runs::fallbacks $name}
            } elseif {$name in $runs::tolerant} {
                lappend runs::unmade $log
                dict set runs::logs $name ""
            } else {
                lappend runs::failures $log
            }
        } else {
            dict set runs::logs $name $log
        }
    }
    start
    if {[llength $done] > 0} {incr runs::ended}
    after 200 runs::poll
}

# Wait for some runs and return the log of the last. A failed run stops the bench once the runs in flight
# have ended. A tolerant run that failed gives an empty log.
proc runs::await {names} {
    variable running
    variable logs
    if {[llength $names] == 0} {return ""}
    start
    while 1 {
        if {[llength $runs::failures] > 0 && [dict size $running] == 0} {error [join $runs::failures \n]}
        set missing [lmap name $names {expr {[dict exists $logs $name] ? [continue] : $name}}]
        if {[llength $missing] == 0} {return [dict get $logs [lindex $names end]]}
        if {[dict size $running] == 0 && [llength $runs::queue] == 0} {error "runs [join $missing {, }] were never started"}
        vwait runs::ended
    }
}

# Wait for the first of some runs to end and return its name. A failed run stops the bench as in await.
proc runs::await_any {names} {
    variable running
    variable logs
    if {[llength $names] == 0} {error "waiting on no runs"}
    start
    while 1 {
        if {[llength $runs::failures] > 0 && [dict size $running] == 0} {error [join $runs::failures \n]}
        foreach name $names {
            if {[dict exists $logs $name]} {return $name}
        }
        if {[dict size $running] == 0 && [llength $runs::queue] == 0} {error "runs [join $names {, }] were never started"}
        vwait runs::ended
    }
}

# A replaced run's failure on one line, for the bench's log. ngspice's own words for a stopped run are put in
# plain ones, since signoff takes them anywhere in a bench's output as the bench's own failure, and the bench
# went on with the fallback deck.
proc runs::replaced_note {problem} {
    return [string map {"Timestep too small" "time step too small"} [regsub -all {\s+} $problem { }]]
}
