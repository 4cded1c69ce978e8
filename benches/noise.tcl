namespace eval ::noise {}

# ngspice has no periodic noise analysis, so each term is an estimate from
# .noise at an operating point that stands for the phase in which the noise
# is sampled. every figure is differential and rms, in volts

# sar1 sampling: the top plates on vcm through their switch, the bottom
# plates on the references at mid code, and the mdac and comparator 1's
# preamplifier on the plates, its zero already over. the noise
# is integrated up to the bandwidth of comparator 1's integration window, so
# besides kT/C of the whole top plate it holds the wideband noise of the
# bottom-plate switches that a decision sees, and bounds the sampled noise
# from above. a common-mode step of both references after the switch opens
# gives k for referring it to the input
proc ::noise::sampling_deck {root header netlist band} {
    return "sar1 sampling noise
.include $header
.include $netlist
.include [file join $root cells sar1.spice]

vdda vdda 0 {vdd}
vin vin 0 dc 0.8 ac 1
rinp vin vinp 50
rinn vin vinn 50
vcm vcms 0 0.8
rcm vcms vcm 100
vr1p r1ps 0 dc 1.1 pwl(0 1.1 10n 1.1 10.1n 1.11)
rr1p r1ps vref1p 10
vr1n r1ns 0 dc 0.5 pwl(0 0.5 10n 0.5 10.1n 0.51)
rr1n r1ns vref1n 10
vlo lo 0 0
vhi hi 0 {vddd}
vtrkt trkt 0 dc {vddd} pwl(0 {vddd} 5n {vddd} 5.1n 0)
vpark park 0 0
vshort short 0 {vddd}

xsar1 vdda 0 vinp vinn vref1p vref1n vcm top1p top1n lo lo lo lo lo lo hi lo hi trkt lo lo cmp1p cmp1n sar1
xbias vdda 0 lo vbn bias
xmdac vdda 0 top1p top1n resp resn vbn short park lo lo lo lo hi vcm mdac
cwtop1p top1p 0 10f
cwtop1n top1n 0 10f

.control
set num_threads=1
noise v(top1p,top1n) vin dec 20 1k $band
print onoise_total
tran 0.05n 20n
meas tran before find v(top1p) at=9.9n
meas tran after find v(top1p) at=19.9n
let k = (after - before)/0.01
echo \"k_common = \$&k\"
.endc
.end
"
}

# mdac and sar2 tracking, shorts open: the noise sampled on the sar2 top
# plates. the inputs sit on an ideal source, because the noise of the sar1
# top plates is the sampling term above
proc ::noise::mdac_deck {root header netlist} {
    return "mdac noise on the sar2 top plates
.include $header
.include $netlist
.include [file join $root cells sar2.spice]

vdda vdda 0 {vdd}
vinp top1p 0 dc 0.8 ac 1
vinn top1n 0 dc 0.8 ac -1
vcm vcms 0 0.8
rcm vcms vcm 100
vr2p r2ps 0 1.1
rr2p r2ps vref2p 10
vr2n r2ns 0 0.5
rr2n r2ns vref2n 10
vlo lo 0 0
vhi hi 0 {vddd}

xbias vdda 0 lo vbn bias
xmdac vdda 0 top1p top1n resp resn vbn lo lo lo lo lo lo hi vcm mdac
xsar2 vdda 0 vref2p vref2n resp resn top2p top2n lo lo lo lo hi lo hi lo lo cmp2p cmp2n sar2
cwresp resp 0 10f
cwresn resn 0 10f

.control
set num_threads=1
noise v(top2p,top2n) vinp dec 20 1k 100g
print onoise_total
.endc
.end
"
}

# the port names of a cell, read from its .subckt line
proc ::noise::ports {netlist cell} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+([^$]*)} $line -> name ports] && [string equal -nocase $name $cell]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "no subcircuit $cell in $netlist"
}

# an instance of a comparator, its ports tied to the deck's nets by name
proc ::noise::instance {netlist cell {tied {}}} {
    set nets {VDDA vdda VSSA 0 INP inp INN inn CLK ck AZ az PD 0 VCM vcm VBN vbn
        OUTP outp OUTN outn VALID valid}
    set nets [dict merge $nets $tied]
    set line "xcmp"
    foreach port [ports $netlist $cell] {
        if {![dict exists $nets [string toupper $port]]} {
            error "$cell has a port $port that the noise decks do not drive"
        }
        append line " [dict get $nets [string toupper $port]]"
    }
    return "$line $cell"
}

# a strongarm integrates its input-pair current on the drain nodes for a time
# t before the latch takes over, which is white input noise in a bandwidth of
# 1/(2t). t comes from one clock edge, as the time until the drains have
# fallen by 0.4 V, and the density from .noise of the cell's own input pair
# and tail at the start of that phase (clock high, drains still at vdda),
# read at 1 GHz, above the flicker corner.
# the latch's own noise is left out. a cell with a zero input is zeroed first,
# which leaves its latch inputs on vcm as in a conversion
proc ::noise::window_deck {header netlist cell cm} {
    set instance [instance $netlist $cell]
    set ports [string toupper [ports $netlist $cell]]
    set zero ""
    if {"AZ" in $ports} {
        append zero "vaz az 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)\nvcm vcms 0 $cm\nrcm vcms vcm 100\n"
    }
    if {"VBN" in $ports} {
        append zero "xbias vdda 0 0 vbn bias\n"
    }
    return "$cell integration window
.include $header
.include $netlist

vdda vdda 0 {vdd}
vinp inp 0 $cm
vinn inn 0 $cm
vclk ck 0 pulse(0 {vdd} 2n 100p 100p 1.4625n 3.125n)
$zero$instance

.control
set num_threads=1
tran 2p 4n
let drains = 0.5*(v(xcmp.drainp) + v(xcmp.drainn))
let level = v(vdda)\[0\] - 0.4
let half = 0.5*v(vdda)\[0\]
meas tran clock when v(ck)=\$&half rise=1
meas tran fallen when drains=\$&level fall=1 td=2n
let window = fallen - clock
echo \"window = \$&window\"
.endc
.end
"
}

# the pair and tail lines of the cell, with the drains held at vdda and the
# gates, whatever their nets are called, on the deck's inputs
proc ::noise::pair_deck {header netlist cell cm} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set start [string first "\n.subckt $cell " [string tolower $text]]
    set end [string first "\n.ends" [string tolower $text] [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $cell in $netlist"
    }
    set body [string range $text $start $end]
    set devices {}
    set gates {}
    foreach line [split $body \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[regexp -nocase {^xm(1|2|7) } $line]} {
            lappend devices $line
            dict set gates [string tolower [lindex $line 0]] [lindex $line 2]
        }
    }
    if {[llength $devices] != 3} {
        error "$cell has no input pair and tail as XM1, XM2 and XM7"
    }
    return "$cell input pair noise
.include $header

vdda vdda 0 {vdd}
vinp inp 0 dc $cm ac 1
vinn inn 0 $cm
vclk clk 0 {vdd}
vdp vdda drainp 0
vdn vdda drainn 0
hout out 0 poly(2) vdp vdn 0 1 -1
.subckt pair VDDA VSSA [dict get $gates xm1] [dict get $gates xm2] CLK drainp drainn
[join $devices \n]
.ends pair
xpair vdda 0 inp inn clk drainp drainn pair

.control
set num_threads=1
noise v(out) vinp lin 3 1g 3g
setplot noise1
let density = inoise_spectrum\[0\]^2
echo \"density = \$&density\"
.endc
.end
"
}

# comparator 1's preamplifier at its zeroed operating point (inputs on the
# plates at vcm, latch in reset, latch inputs floating as in a conversion).
# its output noise is integrated from the frame rate up, below which the zero
# removes it, and its own load pole limits the band. the gains are those to
# its outputs and through the coupling capacitors to the latch inputs
proc ::noise::preamp_deck {header netlist cell} {
    set instance [instance $netlist $cell {CLK lo AZ lo}]
    set bias ""
    if {"VBN" in [string toupper [ports $netlist $cell]]} {
        set bias "xbias vdda 0 lo vbn bias\n"
    }
    return "$cell preamplifier noise
.include $header
.include $netlist

vdda vdda 0 {vdd}
vinp inp 0 dc 0.8 ac 0.5
vinn inn 0 dc 0.8 ac -0.5
vcm vcms 0 0.8
rcm vcms vcm 100
vlo lo 0 0
$bias$instance

.control
set num_threads=1
ac lin 1 10meg 10meg
let gain = mag(v(xcmp.pdp) - v(xcmp.pdn))
let latch_gain = mag(v(xcmp.latp) - v(xcmp.latn))
echo \"gain = \$&gain\"
echo \"latch_gain = \$&latch_gain\"
noise v(xcmp.pdp,xcmp.pdn) vinp dec 20 10meg 100g
print onoise_total
.endc
.end
"
}

# the preamplifier's white noise is sampled twice, once on the coupling
# capacitors as the zero ends and again at the decision. in the zero the
# capacitors load its outputs and narrow the band, so the sum is an upper bound
proc ::noise::preamp_total {output gain latch latch_gain} {
    if {$gain <= 0 || $latch_gain <= 0} {
        error "preamplifier gain is not positive ($gain, $latch_gain)"
    }
    set preamp [expr {$output / $gain}]
    set strongarm [expr {$latch / $latch_gain}]
    return [expr {sqrt(2.0 * $preamp * $preamp + $strongarm * $strongarm)}]
}

proc ::noise::window {header netlist cell cm} {
    set window [::whole::figure [::whole::simulate window_$cell [window_deck $header $netlist $cell $cm]] window]
    if {$window <= 0} {
        error "$cell integration window is not positive ($window s)"
    }
    return $window
}

proc ::noise::comparator {header netlist cell cm window} {
    set density [::whole::figure [::whole::simulate pair_$cell [pair_deck $header $netlist $cell $cm]] density]
    return [expr {sqrt($density / (2.0 * $window))}]
}

proc ::noise::comparator1 {header netlist window} {
    set log [::whole::simulate preamp_comparator [preamp_deck $header $netlist comparator]]
    set latch [comparator $header $netlist comparator 0.8 $window]
    return [preamp_total [::whole::figure $log onoise_total] [::whole::figure $log gain] \
        $latch [::whole::figure $log latch_gain]]
}

# sampling_v at the sar1 input, cmp1_v at the sar1 top plates, mdac_v and
# cmp2_v at the sar2 top plates. the top-plate noise is integrated to the
# bandwidth of comparator 1's latch window, which bounds what the slower
# preamplifier passes
proc ::noise::estimate {root header netlist} {
    set window1 [window $header $netlist comparator 0.8]
    set window2 [window $header $netlist comparator2 0.7]
    set band [format %.4g [expr {1.0 / (2.0 * $window1)}]]
    set log [::whole::simulate noise_sampling [sampling_deck $root $header $netlist $band]]
    set k [::whole::figure $log k_common]
    if {$k <= 0 || $k >= 1} {
        error "top-plate attenuation $k lies outside 0..1"
    }
    set sampling [expr {[::whole::figure $log onoise_total] / $k}]
    set mdac [::whole::figure [::whole::simulate noise_mdac [mdac_deck $root $header $netlist]] onoise_total]
    return [dict create \
        sampling_v $sampling \
        cmp1_v [comparator1 $header $netlist $window1] \
        mdac_v $mdac \
        cmp2_v [comparator $header $netlist comparator2 0.7 $window2]]
}
