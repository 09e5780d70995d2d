# ngspice runs of the command benches
namespace eval ngspice {}

# Write the deck into its own run folder and start ngspice there in the background.
# links maps a file name in the run folder to the file it points at.
proc ngspice::run {folder name text {links {}}} {
    set run [file join $folder $name]
    file mkdir $run
    foreach {link target} $links {
        if {![file exists $target]} {error "ngspice run $name needs $target, which does not exist"}
        file delete [file join $run $link]
        file link -symbolic [file join $run $link] $target
    }
    set handle [open [file join $run deck.sp] w]
    puts $handle $text
    close $handle
    # ngspice's notes go to stderr and can land inside a line of its results, so the two are kept apart.
    return [open "|sh -c {cd '$run' && exec ngspice -b deck.sp > run.log 2> run.err}" r]
}

# Wait for a run and return its output. ASAP7 runs can stop with 'Timestep too small' while ngspice still
# exits 0, so both logs are searched as well as the exit code.
proc ngspice::finish {folder name pipe} {
    set run [file join $folder $name]
    if {[catch {close $pipe} message]} {error "ngspice run $name failed: $message; see $run/run.log and $run/run.err"}
    set texts {}
    foreach file {run.log run.err} {
        if {![file exists [file join $run $file]]} {error "ngspice run $name left no $file in $run"}
        set handle [open [file join $run $file]]
        lappend texts [read $handle]
        close $handle
        foreach pattern {{(?m)^[ \t]*(Error|ERROR|Fatal|FATAL)\M[^\n]*} {Timestep too small} {simulation\(s\) aborted} {(?m)^[ \t]*error:[^\n]*}} {
            if {[regexp -- $pattern [lindex $texts end] line]} {error "ngspice run $name stopped ([string trim $line]); see $run/$file"}
        }
    }
    return [lindex $texts 0]
}

proc ngspice::logged_value {log name} {
    if {![regexp -line -- "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "no value of $name in the log"
    }
    return $value
}
