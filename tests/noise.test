package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches whole.tcl]
source [file join $root benches noise.tcl]
set cells [file join $root tests cases noise_cells.spice]

test noise-pair-1 {the pair deck takes the cell's pair and tail, without comments} -body {
    set deck [::noise::pair_deck header.spice $cells comparator 0.8]
    list [regexp -all -line {^XM[127] } $deck] [regexp {XM3} $deck] [regexp {\$ pair} $deck] \
        [regexp -line {^vinp inp 0 dc 0.8 ac 1$} $deck]
} -result {3 0 0 1}

test noise-pair-2 {a cell without its tail fails} -body {
    ::noise::pair_deck header.spice $cells comparator2 0.7
} -returnCodes error -match glob -result {*no input pair and tail*}

test noise-pair-3 {a missing cell fails} -body {
    ::noise::pair_deck header.spice $cells comparator3 0.7
} -returnCodes error -match glob -result {*no subcircuit comparator3*}

test noise-value-1 {a printed figure is read} -body {
    ::whole::figure "x\nonoise_total = 1.4486577920e-04\ny" onoise_total
} -result 1.4486577920e-04

test noise-value-2 {a missing figure fails} -body {
    ::whole::figure "onoise = 1e-4" onoise_total
} -returnCodes error -match glob -result {no onoise_total in the log}

test noise-value-3 {a garbled figure fails} -body {
    ::whole::figure "window = nan" window
} -returnCodes error -match glob -result {*not a number*}

# 8e-18 V^2/Hz in a 50 ps window is 8e-18/(2*50e-12) = 8e-8 V^2
test noise-comparator-1 {white density over a bandwidth of 1/(2t)} -setup {
    proc ::whole::simulate {name text} {return "density = 8e-18"}
} -body {
    format %.4g [::noise::comparator header.spice $cells comparator 0.8 50e-12]
} -result 0.0002828

cleanupTests
