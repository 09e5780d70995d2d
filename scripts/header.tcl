# Writes a deck header for one corner of the locked limits, as signoff gives it to a bench.
if {[llength $argv] != 3} {error "usage: tclsh scripts/header.tcl LIMITS CORNER HEADER"}
lassign $argv limits corner output

set handle [open $limits]
set text [read $handle]
close $handle

set found {}
foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text "\x01"] "\x01"] 1 end] {
    set block [lindex [split [regsub {\n\[} $block "\x02"] "\x02"] 0]
    if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name] || $name ne $corner} continue
    foreach key {process vdd temp} {
        if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s]+)\"?" $block -> value]} {error "corner $corner has no $key"}
        dict set found $key $value
    }
    if {![regexp -line {^params\s*=\s*\{(.*)\}} $block -> params]} {error "corner $corner has no params"}
    dict set found params [string map {" = " "=" "," ""} [string trim $params]]
}
if {[dict size $found] == 0} {error "no corner $corner in $limits"}

set models [file join $env(PDK_ROOT) asap7 models ngspice 7nm_[string toupper [dict get $found process]].pm]
if {![file exists $models]} {error "no models at $models"}
set handle [open $output w]
puts $handle "* $corner"
puts $handle ".include $models"
puts $handle ".option seed=1"
puts $handle ".temp [dict get $found temp]"
puts $handle ".param vdd=[dict get $found vdd]"
puts $handle ".param [dict get $found params]"
close $handle
puts "export SIGNOFF_CORNER=$corner SIGNOFF_PROCESS=[dict get $found process] SIGNOFF_VDD=[dict get $found vdd] SIGNOFF_TEMP=[dict get $found temp]"
