namespace eval ::residue {
    variable period 3.125e-9
    variable edge 100e-12
    variable step 0.0375
}

# frames are {code hold} pairs, one a 50 ns conversion: the first one tracks
# the input, and a held frame converts the same sample again
proc ::residue::levels {frames} {
    variable period
    set frame [expr {16 * $period}]
    set lines [dict create]
    foreach name {trkt trkb park en c1 c2 c3 c4 c5 dp short trk2 sht2} {
        dict set lines $name {}
    }
    set index 0
    foreach entry $frames {
        lassign $entry code hold
        if {$code < 0 || $code > 31} {
            error "forced code $code lies outside 0..31"
        }
        set start [expr {$index * $frame}]
        set track [expr {!$hold}]
        set sample [expr {$start + 4 * $period}]
        foreach {name at value} [list \
            trkt $start $track trkt $sample 0 \
            trkb [expr {$start + 0.3e-9}] $track trkb [expr {$sample + 0.3e-9}] 0 \
            park $start $track park [expr {$start + 3 * $period}] 0 \
            en $start [expr {!$track}] en [expr {$sample + 0.45e-9}] 1 \
            short $start 1 short [expr {$start + 9 * $period}] 0 \
            dp $start 0 dp [expr {$start + 9 * $period}] 1 \
            trk2 $start 0 trk2 [expr {$start + 9 * $period}] 1 \
            sht2 $start 0 sht2 [expr {$start + 6 * $period}] 1 sht2 [expr {$start + 9 * $period}] 0] {
            dict lappend lines $name $at $value
        }
        for {set bit 1} {$bit <= 5} {incr bit} {
            dict lappend lines c$bit $start 0 [expr {$sample + 0.45e-9}] [expr {($code >> ($bit - 1)) & 1}]
        }
        incr index
    }
    return $lines
}

proc ::residue::pwl {changes} {
    variable edge
    set points {}
    set level [lindex $changes 1]
    lappend points 0 $level
    foreach {at value} $changes {
        if {$value == $level} {
            continue
        }
        lappend points [format %.4g $at] $level [format %.4g [expr {$at + $edge}]] $value
        set level $value
    }
    set text {}
    foreach {at value} $points {
        append text " $at [expr {$value ? {{vddd}} : 0}]"
    }
    return "pwl($text )"
}

# residue path at transistor level: sar1 with its comparator as load, the
# bias, the mdac and sar2 tracking it, every control line driven through 500 ohm
proc ::residue::deck {root header netlist frames cal} {
    variable period
    set lines [levels $frames]
    set stop [expr {[llength $frames] * 16 * $period}]
    set deck "residue path\n.include $header\n.include $netlist\n"
    append deck ".include [file join $root cells sar1.spice]\n.include [file join $root cells sar2.spice]\n\n"
    append deck "vdda vdda 0 {vdd}\nvin vin 0 0.8\nrinp vin vinp 50\nrinn vin vinn 50\n"
    append deck "vcm vcms 0 0.8\nrcm vcms vcm 100\n"
    append deck "vr1p r1ps 0 1.1\nrr1p r1ps vref1p 10\nvr1n r1ns 0 0.5\nrr1n r1ns vref1n 10\n"
    append deck "vr2p r2ps 0 1.1\nrr2p r2ps vref2p 10\nvr2n r2ns 0 0.5\nrr2n r2ns vref2n 10\n"
    append deck "vpd pd 0 0\nvlo lo 0 0\nvhi hi 0 {vddd}\n"
    foreach name [dict keys $lines] {
        append deck "v$name ${name}_s 0 [pwl [dict get $lines $name]]\nr$name ${name}_s $name 500\n"
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($cal >> $bit) & 1 ? {{vddd}} : 0}]
        append deck "vcal$bit cal${bit}_s 0 $level\nrcal$bit cal${bit}_s cal$bit 500\n"
    }
    append deck "\nxsar1 vdda 0 vinp vinn vref1p vref1n vcm top1p top1n trkb pd c1 c2 c3 c4 c5 dp en trkt lo park cmp1p cmp1n sar1\n"
    append deck "xbias vdda 0 pd vbn bias\n"
    append deck "xmdac vdda 0 top1p top1n resp resn vbn short park cal0 cal1 cal2 cal3 cal4 vcm mdac\n"
    append deck "xsar2 vdda 0 vref2p vref2n resp resn top2p top2n lo lo lo lo hi lo trk2 sht2 lo cmp2p cmp2n sar2\n"
    append deck "cwtop1p top1p 0 10f\ncwtop1n top1n 0 10f\ncwresp resp 0 10f\ncwresn resn 0 10f\n\n"
    # a 0.5 ns step limit gave the 0.1 ns gain within 0.002% at about 60% of the cost,
    # and the default reltol moves it by at most 0.008% at half the cost again
    append deck ".control\nset num_threads=1\noption method=gear\ntran 0.1n [format %.4g $stop] 0 0.5n\nlet residue = v(top2p)-v(top2n)\n"
    set index 0
    foreach entry $frames {
        set at [format %.5g [expr {($index * 16 + 15.9) * $period}]]
        append deck "meas tran res$index find residue at=$at\n"
        append deck "echo \"residue $index \$&res$index\"\n"
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# runs one deck and returns the residue at the end of every frame, in volts
proc ::residue::run {root header netlist frames cal name} {
    set log [::whole::simulate $name [deck $root $header $netlist $frames $cal]]
    set values {}
    foreach {line index value} [regexp -all -inline -line {^residue (\d+) (\S+)$} $log] {
        if {![string is double -strict $value]} {
            error "$name.log gives no residue for frame $index"
        }
        lappend values $value
    }
    if {[llength $values] != [llength $frames]} {
        error "$name.log gives [llength $values] residues for [llength $frames] frames"
    }
    return $values
}

# residue gain for one calibration code: the held sample is converted with
# sar1 forced to 15 and then 16, one sar1 step apart
proc ::residue::gain {root header netlist cal} {
    variable step
    lassign [run $root $header $netlist {{15 0} {16 1}} $cal gain$cal] low high
    return [expr {($high - $low) / $step}]
}
