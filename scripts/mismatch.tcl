# Threshold offsets for mismatch runs
namespace eval mismatch {}

# Gives every transistor of a netlist its own random threshold offset of sigma_1fin / sqrt(nfin). ngspice
# draws agauss once for each instance as it expands the subcircuits, so the eight stages of the line get
# eight draws, and `.option seed` fixes them. The sigma is left as the expression given (a parameter name
# such as {sigma_vt_1fin} serves), so one netlist serves every corner. ngspice keeps the first seed option it
# reads, so a deck sets its own `.option seed` before it includes the corner header.
proc mismatch::offsets {text sigma {subcircuits {}}} {
    set lines {}
    set inside {}
    set count 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string tolower $name]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside {}
        } elseif {[regexp -nocase {^\s*N\S*\s} $line]
                  && ([llength $subcircuits] == 0 || $inside in [string tolower $subcircuits])} {
            if {[regexp -nocase {delvtrand} $line]} {error "device already has an offset: $line"}
            if {![regexp -nocase {\mnfin\s*=\s*(\d+)} $line -> fins]} {error "device has no nfin: $line"}
            set offset " delvtrand={agauss(0, $sigma / sqrt($fins), 1)}"
            if {[regexp -indices {\s\$\s} $line comment]} {
                set line "[string range $line 0 [lindex $comment 0]-1]$offset[string range $line [lindex $comment 0] end]"
            } else {
                append line $offset
            }
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {error "no transistor found for offsets"}
    return [join $lines \n]
}
