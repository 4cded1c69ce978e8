package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches whole.tcl]
source [file join $root benches noise.tcl]
set cells [file join $root tests cases noise_cells.spice]

test noise-pair-1 {the pair deck takes the cell's pair and tail, without comments} -body {
    set deck [::noise::pair_deck header.spice $cells comparator 0.8]
    list [regexp -all -line {^XM[127] } $deck] [regexp {XM3|XMP} $deck] [regexp {\$ pair} $deck] \
        [regexp -line {^vinp inp 0 dc 0.8 ac 1$} $deck]
} -result {3 0 0 1}

test noise-pair-4 {the pair's gates are the deck's inputs, whatever the cell calls them} -body {
    regexp -line {^\.subckt pair VDDA VSSA latp latn CLK drainp drainn$} \
        [::noise::pair_deck header.spice $cells comparator 0.8]
} -result 1

test noise-instance-1 {an instance ties the ports by name, across a continued line} -body {
    list [::noise::instance $cells comparator] [::noise::instance $cells comparator2]
} -result {{xcmp vdda 0 inp inn ck az 0 vcm outp outn valid comparator} {xcmp vdda 0 inp inn ck outp outn valid comparator2}}

test noise-instance-2 {ports can be tied elsewhere} -body {
    ::noise::instance $cells comparator {CLK lo AZ lo}
} -result {xcmp vdda 0 inp inn lo lo 0 vcm outp outn valid comparator}

test noise-instance-3 {a port that no deck drives fails} -body {
    ::noise::instance $cells trimmed
} -returnCodes error -match glob -result {*port TRIM*}

test noise-instance-4 {a missing cell fails} -body {
    ::noise::instance $cells comparator4
} -returnCodes error -match glob -result {no subcircuit comparator4*}

test noise-window-1 {a cell with a zero input is zeroed before the clock} -body {
    set with [::noise::window_deck header.spice $cells comparator 0.8]
    set without [::noise::window_deck header.spice $cells comparator2 0.7]
    list [regexp -line {^vaz az 0 pwl} $with] [regexp {xbias} $with] [regexp {vaz|xbias} $without]
} -result {1 0 0}

test noise-window-2 {a cell with a bias input gets the bias cell} -body {
    set deck [::noise::window_deck header.spice $cells biased 0.8]
    list [regexp -line {^xbias vdda 0 0 vbn bias$} $deck] \
        [regexp -line {^xcmp vdda 0 inp inn ck az vcm vbn outp outn valid biased$} $deck]
} -result {1 1}

test noise-preamp-1 {the preamplifier deck holds the latch in reset and the zero open} -body {
    set deck [::noise::preamp_deck header.spice $cells comparator]
    list [regexp -line {^xcmp vdda 0 inp inn lo lo 0 vcm outp outn valid comparator$} $deck] \
        [regexp -line {^noise v\(xcmp.pdp,xcmp.pdn\) vinp } $deck] [regexp {xbias} $deck]
} -result {1 1 0}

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

# 1 mV at a gain of 4 is 250 uV, sampled twice; 200 uV at a gain of 2 is 100 uV
test noise-preamp-2 {preamplifier noise twice, latch noise over the gain to the latch} -body {
    format %.4g [::noise::preamp_total 1e-3 4 2e-4 2]
} -result 0.0003674

test noise-preamp-3 {a gain that is not positive fails} -body {
    ::noise::preamp_total 1e-3 4 2e-4 0
} -returnCodes error -match glob -result {*gain is not positive*}

test noise-comparator1-1 {comparator 1 from its preamplifier and latch runs} -setup {
    proc ::whole::simulate {name text} {
        return "onoise_total = 1e-3\ngain = 4\nlatch_gain = 2\ndensity = 8e-18"
    }
} -body {
    format %.4g [::noise::comparator1 header.spice $cells 50e-12]
} -result 0.0003808

cleanupTests
