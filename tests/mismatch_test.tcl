package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. scripts mismatch.tcl]

set netlist {.subckt stage in out vdd vss
Np out in vdd vdd pmos_rvt nfin=4 l=20n
Nn out in vss vss nmos_rvt
+ nfin=2 l=20n
C1 out vss 1f
.ends
.subckt other a b
Nx a b b b nmos_rvt nfin=1 l=20n
.ends
N0 x y 0 0 nmos_rvt nfin=9 l=20n}

test offsets-by-fins {each device gets sigma over the root of its own fins} {
    set text [mismatch::offsets $netlist {sig}]
    list [regexp {Np .*nfin=4 .*delvtrand=\{agauss\(0, sig / sqrt\(4\), 1\)\}} $text] \
        [regexp {Nn .*nfin=2 .*sqrt\(2\)} $text] [regexp {N0 .*sqrt\(9\)} $text] [regexp {C1 out vss 1f\n} $text]
} {1 1 1 1}
test offsets-subcircuit {only the named subcircuits get offsets} {
    set text [mismatch::offsets $netlist 0.015 {stage}]
    list [regexp {Np .*delvtrand} $text] [regexp {Nx .*delvtrand} $text] [regexp {N0 .*delvtrand} $text]
} {1 0 0}
test offsets-no-fins {a device without nfin fails} -body {
    mismatch::offsets "N1 a b c d nmos_rvt l=20n" 0.015
} -returnCodes error -match glob -result {device has no nfin*}
test offsets-twice {a netlist that already has offsets fails} -body {
    mismatch::offsets [mismatch::offsets $netlist 0.015] 0.015
} -returnCodes error -match glob -result {device already has an offset*}
test offsets-side-comment {an offset goes ahead of a side comment, not into it} {
    set text [mismatch::offsets "N1 a b c d nmos_rvt nfin=4 l=20n \$ 4 fins: drive" 0.015]
    regexp {l=20n delvtrand=\{agauss\(0, 0.015 / sqrt\(4\), 1\)\} \$ 4 fins: drive$} $text
} 1
test offsets-none {a netlist with no transistor fails} -body {
    mismatch::offsets "R1 a b 1k" 0.015
} -returnCodes error -result {no transistor found for offsets}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "mismatch: $passed passed, $failed failed"
exit [expr {$failed > 0}]
