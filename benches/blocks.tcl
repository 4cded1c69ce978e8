namespace eval ::blocks {}

# decks

# the residue deck, reading also the sar1 top plates just before the mdac
# shorts release (phase 9), the mdac input at the end of the frame, and the
# sar2 top-plate common mode
proc ::blocks::path_deck {root header netlist frames cal} {
    set reads "let plate = v(top1p)-v(top1n)\nlet common = 0.5*(v(top2p)+v(top2n))\n"
    set index 0
    foreach entry $frames {
        set before [format %.5g [expr {($index * 16 + 8.9) * $::residue::period}]]
        set end [format %.5g [expr {($index * 16 + 15.9) * $::residue::period}]]
        append reads "meas tran top$index find plate at=$before\necho \"top $index \$&top$index\"\n"
        append reads "meas tran input$index find plate at=$end\necho \"input $index \$&input$index\"\n"
        append reads "meas tran common$index find common at=$end\necho \"common $index \$&common$index\"\n"
        incr index
    }
    set deck [::residue::deck $root $header $netlist $frames $cal]
    set at [string last ".endc\n" $deck]
    if {$at < 0} {
        error "the residue deck has no .endc"
    }
    return [string replace $deck $at $at "$reads."]
}

# mdac with its bias and sar2 tracking, a fixed input on the top plates and
# the output shorts released at 10 ns: the output at the sar2 sampling instant
# and long after
proc ::blocks::settle_deck {root header netlist input} {
    set sample [format %.5g [expr {10e-9 + 6.9 * $::residue::period}]]
    return "mdac settling from its shorts
.include $header
.include $netlist
.include [file join $root cells sar2.spice]

vdda vdda 0 {vdd}
vtp top1p 0 [expr {0.8 + $input / 2}]
vtn top1n 0 [expr {0.8 - $input / 2}]
vcm vcms 0 0.8
rcm vcms vcm 100
vr2p r2ps 0 1.1
rr2p r2ps vref2p 10
vr2n r2ns 0 0.5
rr2n r2ns vref2n 10
vlo lo 0 0
vhi hi 0 {vddd}
vpd pd 0 0
vshort short_s 0 [::residue::pwl {0 1 10e-9 0}]
rshort short_s short 500

xbias vdda 0 pd vbn bias
xmdac vdda 0 top1p top1n resp resn vbn short lo lo lo lo lo lo vcm mdac
xsar2 vdda 0 vref2p vref2n resp resn top2p top2n lo lo lo lo hi lo hi lo lo cmp2p cmp2n sar2
cwresp resp 0 10f
cwresn resn 0 10f

.control
set num_threads=1
option method=gear
tran 0.1n 130n 0 0.5n
let residue = v(top2p)-v(top2n)
meas tran sampled find residue at=$sample
meas tran final avg residue from=110n to=130n
echo \"sampled = \$&sampled\"
echo \"final = \$&final\"
.endc
.end
"
}

# sar2 alone after tracking a fixed input: bit 5 off, then bits 4 to 1 and the
# half step on, one every 5 ns, as the sequencer switches them, with both top
# plates read before each change and at the end
proc ::blocks::sar2_deck {root header netlist common} {
    set changes {trk {0 1 10e-9 0} c5 {0 1 15e-9 0} c4 {0 0 20e-9 1} c3 {0 0 25e-9 1}
        c2 {0 0 30e-9 1} c1 {0 0 35e-9 1} dp {0 0 40e-9 1}}
    set deck "sar2 dac steps
.include $header
.include $netlist
.include [file join $root cells sar2.spice]

vdda vdda 0 {vdd}
vinp inps 0 $common
rinp inps inp 100
vinn inns 0 $common
rinn inns inn 100
vr2p r2ps 0 1.1
rr2p r2ps vref2p 10
vr2n r2ns 0 0.5
rr2n r2ns vref2n 10
vlo lo 0 0
"
    dict for {name line} $changes {
        append deck "v$name ${name}_s 0 [::residue::pwl $line]\nr$name ${name}_s $name 500\n"
    }
    append deck "\nxsar2 vdda 0 vref2p vref2n inp inn top2p top2n c1 c2 c3 c4 c5 dp trk lo lo cmp2p cmp2n sar2\n"
    append deck "\n.control\nset num_threads=1\noption method=gear\ntran 0.1n 45n 0 0.2n\n"
    for {set index 0} {$index < 7} {incr index} {
        set at [format %.4g [expr {(14.9 + 5 * $index) * 1e-9}]]
        append deck "meas tran p$index find v(top2p) at=$at\nmeas tran n$index find v(top2n) at=$at\n"
        append deck "echo \"plates $index \$&p$index \$&n$index\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# comparator 2 trip at the sar2 top plates, at the sar2 common mode. the ramp
# is that of the comparator 1 trip deck of the offset bench in half the time,
# 0.75 mV a decision against a sar2 lsb of 4.7 mV
proc ::blocks::trip2_deck {header netlist common} {
    set low [format %.5g [expr {$common - 0.0075}]]
    set high [format %.5g [expr {$common + 0.0075}]]
    return "comparator 2 trip at the sar2 top plates
.include $header
.include $netlist

vdda vdda 0 {vdd}
vtp tps 0 pwl(0 $low 20n $low 145n $high)
vtn tns 0 pwl(0 $high 20n $high 145n $low)
rtp tps top2p 1k
rtn tns top2n 1k
* sar2 dac and attenuation capacitor seen from the top plates, estimate
ctp top2p 0 0.55p
ctn top2n 0 0.55p
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.4625n 3.125n)
rclk clks ck 50

xcmp vdda 0 top2n top2p ck outp outn valid comparator2

.option method=gear
.control
set num_threads=1
save v(vdda) v(outp) v(top2p) v(top2n)
tran 0.5n 150n 0 0.2n
let half = 0.5*v(vdda)\[0\]
meas tran trip when v(outp)=\$&half fall=1 td=25n
let edge = 1e-9 + 3.125e-9*floor((trip - 1e-9)/3.125e-9)
let input = v(top2p) - v(top2n)
meas tran trip_v find input at=\$&edge
echo \"comparator2_trip = \$&trip_v\"
.endc
.end
"
}

# log readings

# lines "label index value ..." of a log, as a list of value lists by index
proc ::blocks::readings {log label count {width 1}} {
    set found [dict create]
    foreach line [split $log \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[lindex $fields 0] ne $label || [llength $fields] != $width + 2} {
            continue
        }
        set values [lrange $fields 2 end]
        foreach value $values {
            ::measure::check_number $value "$label [lindex $fields 1]"
        }
        dict set found [lindex $fields 1] $values
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $found $index]} {
            error "no $label $index in the log"
        }
        set values [dict get $found $index]
        lappend result [expr {$width == 1 ? [lindex $values 0] : $values}]
    }
    return $result
}

# parameter arithmetic

# k from the top plates at codes 15 and 16, one sar1 step apart
proc ::blocks::attenuation {low high} {
    set k [expr {($high - $low) / $::residue::step}]
    if {$k <= 0 || $k >= 1} {
        error "top-plate attenuation $k lies outside 0..1"
    }
    return $k
}

# 1/k rises by a fixed amount for each calibration bit that is on
proc ::blocks::inverse_steps {k0 bits} {
    set steps {}
    foreach k $bits {
        lappend steps [expr {1.0 / $k - 1.0 / $k0}]
    }
    return $steps
}

# the cubic through four points, and its third-order coefficient over its slope
proc ::blocks::cubic_term {inputs outputs} {
    if {[llength $inputs] != 4 || [llength $outputs] != 4} {
        error "the cubic needs four points"
    }
    set rows {}
    foreach x $inputs {
        lappend rows [list 1.0 $x [expr {$x ** 2}] [expr {$x ** 3}]]
    }
    lassign [::measure::least_squares $rows $outputs] constant slope square cube
    return [expr {$cube / $slope}]
}

# the static mdac gain that gives the measured change of the sar2 top plates
# for the model's own mdac inputs at codes 15 and 16 after the half step
proc ::blocks::static_gain {k zero cubic settle change} {
    set shape {}
    foreach level [list [expr {-$::residue::step / 2}] [expr {$::residue::step / 2}]] {
        set y [expr {$k * $level - $zero}]
        lappend shape [expr {$y + $cubic * $y ** 3}]
    }
    lassign $shape low high
    return [expr {$change / ($settle * ($high - $low))}]
}

# top-plate steps of each bit from the plates read before and after each
# change: bit 5 off, bits 4 to 1 on, half step on
proc ::blocks::sar2_steps {plates} {
    if {[llength $plates] != 7} {
        error "the sar2 steps need 7 readings, got [llength $plates]"
    }
    set steps [dict create]
    for {set index 0} {$index < 6} {incr index} {
        lassign [lindex $plates $index] p_before n_before
        lassign [lindex $plates $index+1] p_after n_after
        set bit [expr {5 - $index}]
        dict set steps p$bit [expr {$p_after - $p_before}]
        dict set steps n$bit [expr {$n_after - $n_before}]
    }
    return $steps
}

# units and unit area of each bottom-plate net of one subcircuit's cap_cmim
# instances on the given top plate
proc ::blocks::capacitors {netlist subcircuit top} {
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set closed 0
    set found [dict create]
    foreach line $lines {
        set fields [regexp -inline -all {\S+} [string tolower [lindex [split $line \$] 0]]]
        if {!$inside} {
            set inside [expr {[lrange $fields 0 1] eq [list .subckt [string tolower $subcircuit]]}]
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set closed 1
            break
        }
        if {[llength $fields] < 4 || [lindex $fields 3] ne "cap_cmim" || [lindex $fields 1] ne [string tolower $top]} {
            continue
        }
        set w {}
        set l {}
        foreach field [lrange $fields 4 end] {
            regexp {^w=([0-9.]+)u$} $field -> w
            regexp {^l=([0-9.]+)u$} $field -> l
        }
        if {$w eq {} || $l eq {}} {
            error "$subcircuit: no w and l in um for [lindex $fields 0]"
        }
        dict lappend found [lindex $fields 2] [expr {double($w) * $l}]
    }
    if {!$closed} {
        error "no subcircuit $subcircuit in $netlist"
    }
    return $found
}

# relative sigma of one unit from the kit's area coefficient
proc ::blocks::unit_sigma {library area} {
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set start [string first ".subckt cap_cmim " $text]
    if {$start < 0 || ![regexp -start $start {cap_carea_mm\s*=\s*'agauss\(1,\s*([0-9.eE+-]+)\s*,} $text -> coefficient]} {
        error "no cap_carea_mm agauss for cap_cmim in $library"
    }
    return [expr {$coefficient / sqrt($area)}]
}

proc ::blocks::search_error {gains target} {
    set errors {}
    foreach gain $gains {
        lappend errors [expr {100.0 * ($gain / $target - 1)}]
    }
    return [::measure::largest_magnitude $errors]
}

# one "name value" line each, in the order given
proc ::blocks::write_parameters {path title parameters} {
    set channel [open $path w]
    puts $channel "# $title"
    dict for {name value} $parameters {
        ::measure::check_number $value $name
        puts $channel "$name [format %.8g $value]"
    }
    close $channel
}
