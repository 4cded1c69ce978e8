source [file join [file dirname [file normalize [info script]]] whole.tcl]

namespace eval ::offset {
    variable period 3.125e-9
    variable edge 100e-12
    # the sar1 dac starts to move about 0.3 ns into the phase after a decision
    variable dac_delay 0.3e-9
    # plate differences of a conversion of 0.57 V at k = 0.8, the
    # last one the residue held after the fifth decision
    variable warmup {-0.456 -0.216 -0.096 -0.036 -0.006 0.009}
    # the start range reaches beyond the 12 mV row, so that a trip that fails
    # the row is still measured
    variable start_range 0.015
    variable levels 5
    variable decks 3
    # the first decision after the zero trips a few tenths of a millivolt away
    # from the later ones, because the preamplifier has not settled from vcm.
    # decisions may therefore disagree with their order over a band up to 1 mV
    # wide before the search fails
    variable spread 1e-3
    # with 0.1 ns two of 150 samples (ff_hot) stopped on a time step at vcm
    # during a decision
    variable step_limit 50e-12
    # nets of the comparator's ports, the plates crossed as in sar1
    variable nets {
        VDDA vdda VSSA 0 INP top1n INN top1p CLK ck AZ az PD pd VCM vcm VBN vbn
        OUTP outp OUTN outn VALID valid
    }
}

# bracket narrowing

# levels evenly spaced across a bracket, its ends included
proc ::offset::span {low high count} {
    ::measure::check_number $low "bracket low end"
    ::measure::check_number $high "bracket high end"
    if {![string is integer -strict $count] || $count < 2} {
        error "a span needs at least two levels, not \"$count\""
    }
    if {$high < $low} {
        error "bracket $low to $high is reversed"
    }
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$low + ($high - $low) * $index / ($count - 1.0)}]
    }
    return $levels
}

# levels evenly spaced inside a bracket, its ends left out
proc ::offset::inside {bracket count} {
    lassign $bracket low high
    if {![string is integer -strict $count] || $count < 1} {
        error "at least one level is needed, not \"$count\""
    }
    return [lrange [span $low $high [expr {$count + 2}]] 1 end-1]
}

# readings are {plate decision} pairs, the decision 1 where the comparator
# takes the plate difference for positive. returns the bracket {low high}
# that holds the trip, from the highest plate decided 0 to the lowest decided
# 1, with the ends of an earlier bracket counted as readings. decisions that
# disagree with their order over no more than the spread give the band where
# they disagree instead, and over more they fail
proc ::offset::narrow {readings {bracket {}} {spread 0}} {
    set points {}
    foreach reading $readings {
        if {[llength $reading] != 2} {
            error "a reading must be a plate and a decision, not \"$reading\""
        }
        lassign $reading plate decision
        ::measure::check_number $plate "plate difference"
        if {$decision ni {0 1}} {
            error "decision \"$decision\" at plate $plate is neither 0 nor 1"
        }
        lappend points [list $plate $decision]
    }
    if {$bracket ne {}} {
        lassign $bracket low high
        lappend points [list $low 0] [list $high 1]
    }
    set points [lsort -real -index 0 $points]
    set zeros [lsearch -all -inline -index 1 $points 0]
    set ones [lsearch -all -inline -index 1 $points 1]
    if {[llength $zeros] == 0 || [llength $ones] == 0} {
        if {[llength $points] == 0} {
            error "no readings"
        }
        error "every decision is [lindex $points 0 1], so the trip lies outside\
            [millivolts [lindex $points 0 0]] to [millivolts [lindex $points end 0]] mV"
    }

    set highest_zero [lindex $zeros end 0]
    set lowest_one [lindex $ones 0 0]
    if {$highest_zero < $lowest_one} {
        return [list $highest_zero $lowest_one]
    }
    if {$highest_zero - $lowest_one > $spread} {
        error "decisions are not monotonic in the plate difference (mV:decision):\
            [join [lmap point $points {format %s:%s [millivolts [lindex $point 0]] [lindex $point 1]}]]"
    }
    return [list $lowest_one $highest_zero]
}

proc ::offset::millivolts {volts} {
    return [format %.4f [expr {1e3 * $volts}]]
}

# decks

# the comparator's instance, its ports read from the netlist
proc ::offset::instance {netlist} {
    variable nets
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line {^\.subckt\s+comparator\s+(.*)$} $text -> ports]} {
        error "no subcircuit comparator in $netlist"
    }
    set line xcmp
    foreach port [regexp -all -inline {\S+} $ports] {
        if {[string first = $port] >= 0} {
            break
        }
        set name [string toupper $port]
        if {![dict exists $nets $name]} {
            error "the offset bench has no net for comparator port $port"
        }
        append line " [dict get $nets $name]"
    }
    return "$line comparator"
}

# a pwl source that steps between levels with the bench's edges, a logic
# line when its levels are 0 and 1
proc ::offset::pwl {changes {logic 0}} {
    variable edge
    if {$logic} {
        set changes [lmap {at value} $changes {list $at [expr {$value ? {{vddd}} : 0}]}]
        set changes [concat {*}$changes]
    }
    lassign $changes at level
    set text "pwl(0 $level"
    foreach {at value} [lrange $changes 2 end] {
        append text " [format %.6g $at] $level [format %.6g [expr {$at + $edge}]] $value"
        set level $value
    }
    return "$text)"
}

# as the sequencer drives it, the comparator zeroes from the middle of phase
# 0 to the middle of phase 3 of each frame, takes a dummy decision in the
# second half of phase 2 and decides in the second half of phases 4 to 8, and
# the plates take each level early in the phase of its decision, as the dac
# does. frame 0 is a warm-up conversion and frame 1 carries the levels to be
# measured. the deck opens one phase ahead, in phase 15 of the same warm-up
# conversion a frame earlier, with its residue on the plates and the zero off,
# so that the zero has to clear what the comparator held before
proc ::offset::lines {levels} {
    variable period
    variable dac_delay
    variable warmup
    set frame [expr {16 * $period}]
    set plates [list 0 [lindex $warmup end]]
    set park {0 0}
    set clock {0 0}
    foreach start [list $period [expr {$period + $frame}]] values [list $warmup $levels] {
        lappend plates $start 0
        lappend park [expr {$start + 0.5 * $period}] 1 [expr {$start + 3.5 * $period}] 0
        set phase 4
        foreach value $values {
            lappend plates [expr {$start + $phase * $period + $dac_delay}] $value
            incr phase
        }
        foreach phase {2 4 5 6 7 8} {
            lappend clock [expr {$start + ($phase + 0.5) * $period}] 1 [expr {$start + ($phase + 1) * $period}] 0
        }
    }
    return [dict create plates $plates park $park clock $clock]
}

proc ::offset::trip_deck {header netlist levels} {
    variable period
    variable step_limit
    if {[llength $levels] != 5} {
        error "a trip deck takes 5 levels, not [llength $levels]"
    }
    set lines [lines $levels]
    set positive {}
    set negative {}
    foreach {at value} [dict get $lines plates] {
        lappend positive $at [format %.8g [expr {0.8 + $value / 2}]]
        lappend negative $at [format %.8g [expr {0.8 - $value / 2}]]
    }
    set stop [expr {(1 + 16 + 9.5) * $period}]

    set deck "comparator trip at the sar1 top plates
.include $header
.include $netlist

vdda vdda 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 100
vpd pd 0 0
vtp tps 0 [pwl $positive]
vtn tns 0 [pwl $negative]
rtp tps top1p 50
rtn tns top1n 50
* sar1 dac and calibration array seen from the top plates, estimate
ctp top1p 0 1.3p
ctn top1n 0 1.3p
* mdac inputs, estimate
cmp top1p 0 50f
cmn top1n 0 50f
vaz azs 0 [pwl [dict get $lines park] 1]
raz azs az 500
vclk cks 0 [pwl [dict get $lines clock] 1]
rclk cks ck 50

* the comparator comes first in every offset deck, so that its mismatch draw
* is the same in the trip and the zero decks
[instance $netlist]
xbias vdda 0 pd vbn bias

.option method=gear
.control
set num_threads=1
save v(top1p) v(top1n) v(outp) v(outn)
tran 0.1n [format %.6g $stop] 0 [format %.3g $step_limit]
let plate = v(top1p) - v(top1n)
let decision = v(outn) - v(outp)
"
    # plates 10 ps before each clock edge, decisions just before the next
    for {set index 0} {$index < 5} {incr index} {
        set edge [expr {(1 + 16 + 4.5 + $index) * $period}]
        append deck "meas tran plate$index find plate at=[format %.6g [expr {$edge - 10e-12}]]\n"
        append deck "meas tran decision$index find decision at=[format %.6g [expr {$edge + $period - 0.1e-9}]]\n"
        append deck "echo \"reading $index \$&plate$index \$&decision$index\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# the {plate decision} pairs that a trip deck echoed. an output pair that is
# not apart by half the supply was never decided
proc ::offset::readings {log vdd} {
    set found [dict create]
    foreach {line index plate difference} [regexp -all -inline -line {^reading (\d+) (\S+) (\S+)$} $log] {
        ::measure::check_number $plate "plate $index"
        ::measure::check_number $difference "decision $index"
        if {abs($difference) < $vdd / 2} {
            error "decision $index at [millivolts $plate] mV is not resolved\
                (outputs [format %.3f $difference] V apart)"
        }
        dict set found $index [list $plate [expr {$difference > 0 ? 1 : 0}]]
    }
    if {[dict size $found] != 5} {
        error "the trip deck gave [dict size $found] readings, not 5"
    }
    return [lmap index {0 1 2 3 4} {dict get $found $index}]
}

# trip bracket {low high} in volts at the top plates. the first deck spans
# the start range and each later one spreads its levels inside the bracket.
# measure is a command prefix that takes the deck index and the levels and
# returns the readings
proc ::offset::bracket {measure} {
    variable start_range
    variable levels
    variable decks
    variable spread
    set bracket {}
    for {set deck 0} {$deck < $decks} {incr deck} {
        if {$deck == 0} {
            set plan [span -$start_range $start_range $levels]
        } else {
            set plan [inside $bracket $levels]
        }
        set bracket [narrow [uplevel #0 [list {*}$measure $deck $plan]] $bracket $spread]
    }
    return $bracket
}

proc ::offset::measure {header netlist vdd deck plan} {
    return [readings [::whole::simulate comparator_trip$deck [trip_deck $header $netlist $plan]] $vdd]
}

proc ::offset::search {header netlist} {
    return [bracket [list ::offset::measure $header $netlist [::whole::require SIGNOFF_VDD]]]
}

# comparator trip in mV at the top plates, the middle of the last bracket
proc ::offset::trip {header netlist} {
    lassign [search $header $netlist] low high
    return [expr {500.0 * ($low + $high)}]
}

proc ::offset::zero_deck {header netlist} {
    return "mdac input zero at the sar1 top plates
.include $header
.include $netlist

vdda vdda 0 {vdd}
vdiff diff 0 0
btp tps 0 v = 0.8 + 0.5*v(diff)
btn tns 0 v = 0.8 - 0.5*v(diff)
rtp tps top1p 1k
rtn tns top1n 1k
vclk ck 0 0
* the comparator rests in its zero, so that no node of it floats
vaz az 0 {vddd}
vpd pd 0 0
vlo lo 0 0
vhi hi 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 100

[instance $netlist]
xbias vdda 0 pd vbn bias
xmdac vdda 0 top1p top1n resp resn vbn lo lo lo lo lo lo hi vcm mdac
* sar2 top plates, estimate
cresp resp 0 0.6p
cresn resn 0 0.6p

.control
set num_threads=1
dc vdiff -15m 15m 0.5m
let vres = v(resp)-v(resn)
meas dc zero when vres=0 cross=1
let zero_mv = 1000*zero
echo \"mdac_zero_mv = \$&zero_mv\"
.endc
.end
"
}

# the offset bench itself, unless another bench sources the procedures above
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    ::whole::main offset {
        lassign [::whole::setup] root header netlist

        lassign [::offset::search $header $netlist] low high
        set trip [expr {500.0 * ($low + $high)}]
        set zero [::whole::figure [::whole::simulate zero [::offset::zero_deck $header $netlist]] mdac_zero_mv]
        set total [expr {$trip - $zero}]

        puts "comparator_trip_mv = [format %.4f $trip]"
        puts "trip_bracket_mv = [format %.4f [expr {1000 * ($high - $low)}]]"
        puts "mdac_zero_mv = [format %.4f $zero]"
        puts "total_mv = [format %.4f $total]"
        puts "target_margin_mv = [format %.4f [expr {9 - abs($total)}]]"
    }
}
