package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches offset.tcl]
set cases [file join $root tests cases]
set cells [file join $cases offset_cells.spice]

proc millivolts {values} {
    lmap value $values {format %.4f [expr {1e3 * $value}]}
}

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# comparators for the bracket search, called with the deck index and levels

proc ideal {trip deck plan} {
    lappend ::decks $deck
    lmap level $plan {list $level [expr {$level > $trip ? 1 : 0}]}
}

# the first decision of a deck trips further out, as a preamplifier that has
# not settled from vcm does
proc lagging {trip first deck plan} {
    set index 0
    lmap level $plan {
        set threshold [expr {[incr index] == 1 ? $first : $trip}]
        list $level [expr {$level > $threshold ? 1 : 0}]
    }
}

proc alternating {deck plan} {
    set index 0
    lmap level $plan {list $level [expr {[incr index] % 2}]}
}

# levels

test offset-span-1 {five levels across the start range, ends included} {
    millivolts [::offset::span -0.01 0.01 5]
} {-10.0000 -5.0000 0.0000 5.0000 10.0000}

test offset-span-2 {a reversed bracket fails} -body {
    ::offset::span 0.002 0.001 5
} -returnCodes error -match glob -result {*reversed*}

test offset-inside-1 {five levels inside a bracket, ends left out} {
    millivolts [::offset::inside {0 0.006} 5]
} {1.0000 2.0000 3.0000 4.0000 5.0000}

# narrowing

test offset-narrow-1 {the highest plate decided 0 and the lowest decided 1} {
    millivolts [::offset::narrow {{-0.01 0} {-0.005 0} {0 0} {0.005 1} {0.01 1}}]
} {0.0000 5.0000}

test offset-narrow-2 {readings out of order are sorted by plate} {
    millivolts [::offset::narrow {{0.01 1} {-0.005 0} {0.005 1} {-0.01 0} {0 0}}]
} {0.0000 5.0000}

test offset-narrow-3 {the ends of an earlier bracket count when every new decision is 1} {
    millivolts [::offset::narrow {{0.001 1} {0.002 1} {0.003 1}} {0 0.004}]
} {0.0000 1.0000}

test offset-narrow-4 {decisions out of order within the spread give their band} {
    millivolts [::offset::narrow {{0.001 0} {0.002 1} {0.003 0} {0.004 1}} {0 0.005} 0.0015]
} {2.0000 3.0000}

test offset-narrow-5 {decisions out of order beyond the spread fail} -body {
    ::offset::narrow {{0.001 0} {0.002 1} {0.003 0} {0.004 1}} {0 0.005} 0.0005
} -returnCodes error -match glob -result {*not monotonic*2.0000:1 3.0000:0*}

test offset-narrow-6 {a trip outside the readings fails} -body {
    ::offset::narrow {{-0.01 1} {0 1} {0.01 1}}
} -returnCodes error -match glob -result {*every decision is 1, so the trip lies outside -10.0000 to 10.0000 mV}

test offset-narrow-7 {a decision that is not 0 or 1 fails} -body {
    ::offset::narrow {{-0.01 0} {0 x} {0.01 1}}
} -returnCodes error -match glob -result {*decision "x"*}

test offset-narrow-8 {a garbled plate fails} -body {
    ::offset::narrow {{-0.01 0} {0.0o1 1}}
} -returnCodes error -match glob -result {*not a number*}

test offset-narrow-9 {a reading without its decision fails} -body {
    ::offset::narrow {{-0.01 0} {0.01}}
} -returnCodes error -match glob -result {*a plate and a decision*}

test offset-narrow-10 {no readings fail} -body {
    ::offset::narrow {}
} -returnCodes error -match glob -result {no readings}

# search

test offset-bracket-1 {three decks bracket an ideal trip within 0.21 mV} {
    set decks {}
    lassign [::offset::bracket {ideal 0.001234}] low high
    list $decks [expr {$low < 0.001234 && 0.001234 < $high}] [expr {$high - $low < 0.21e-3}]
} {{0 1 2} 1 1}

test offset-bracket-2 {a negative trip} {
    lassign [::offset::bracket {ideal -0.0071}] low high
    expr {$low < -0.0071 && -0.0071 < $high && $high - $low < 0.21e-3}
} 1

test offset-bracket-3 {a trip beyond the start range fails} -body {
    ::offset::bracket {ideal 0.016}
} -returnCodes error -match glob -result {*trip lies outside -15.0000 to 15.0000 mV}

test offset-bracket-4 {a comparator that alternates fails} -body {
    ::offset::bracket alternating
} -returnCodes error -match glob -result {*not monotonic*}

test offset-bracket-5 {a lagging first decision leaves the trip between its own and the later ones} {
    lassign [::offset::bracket {lagging -0.004 -0.0048}] low high
    set trip [expr {($low + $high) / 2}]
    expr {-0.0048 < $trip && $trip < -0.004}
} 1

# decks and logs

test offset-readings-1 {plates and decisions of a trip deck's log} {
    ::offset::readings [read_case offset_trip.log] 1.2
} {{-0.00999447 0} {-0.00500601 0} {-4.66591E-06 0} {0.00499672 1} {0.00999796 1}}

test offset-readings-2 {readings of the log narrow to a known bracket} {
    millivolts [::offset::narrow [::offset::readings [read_case offset_trip.log] 1.2]]
} {-0.0047 4.9967}

test offset-readings-3 {outputs closer than half the supply fail} -body {
    ::offset::readings [string map {{reading 2 -4.66591E-06 -1.2} {reading 2 -4.66591E-06 0.3}} [read_case offset_trip.log]] 1.2
} -returnCodes error -match glob -result {decision 2 at -0.0047 mV is not resolved*}

test offset-readings-4 {a missing reading fails} -body {
    ::offset::readings [regsub -line {^reading 4 .*$} [read_case offset_trip.log] {}] 1.2
} -returnCodes error -match glob -result {*4 readings, not 5}

test offset-readings-5 {a garbled plate fails} -body {
    ::offset::readings [string map {0.00499672 0.004g9672} [read_case offset_trip.log]] 1.2
} -returnCodes error -match glob -result {*not a number*}

test offset-instance-1 {ports are read across a continuation line, the plates crossed} {
    ::offset::instance $cells
} {xcmp vdda 0 top1n top1p ck az pd vcm outp outn valid comparator}

test offset-instance-2 {a port that the bench does not know fails} -setup {
    set path [makeFile ".subckt comparator VDDA VSSA INP INN CLK TRIM OUTP OUTN VALID\n.ends comparator" unknown.spice]
} -body {
    ::offset::instance $path
} -cleanup {
    removeFile unknown.spice
} -returnCodes error -result {the offset bench has no net for comparator port TRIM}

test offset-instance-3 {a netlist without the comparator fails} -setup {
    set path [makeFile ".subckt comparator2 VDDA VSSA INP INN CLK OUTP OUTN VALID\n.ends comparator2" other.spice]
} -body {
    ::offset::instance $path
} -cleanup {
    removeFile other.spice
} -returnCodes error -match glob -result {no subcircuit comparator in *}

test offset-deck-1 {the comparator comes first and the plate steps run forward in time} {
    set deck [::offset::trip_deck header.spice $cells {-0.002 -0.001 0 0.001 0.002}]
    regexp -line {^vtp tps 0 pwl\((.*)\)$} $deck -> points
    set times [lmap {at value} $points {set at}]
    list [lindex [regexp -all -inline -line {^x\S+} $deck] 0] \
        [regexp -line {^xcmp vdda 0 top1n top1p ck az pd vcm outp outn valid comparator$} $deck] \
        [expr {$times eq [lsort -real -unique $times]}] \
        [regexp -all -line {^meas tran plate\d find plate at=} $deck]
} {xcmp 1 1 5}

test offset-deck-2 {the zero deck places the comparator first as well} {
    lrange [regexp -all -inline -line {^x\S+} [::offset::zero_deck header.spice $cells]] 0 1
} {xcmp xbias}

test offset-deck-3 {a deck takes exactly five levels} -body {
    ::offset::trip_deck header.spice $cells {0 0.001}
} -returnCodes error -match glob -result {*5 levels, not 2}

cleanupTests
