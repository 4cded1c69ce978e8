set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trim.tcl]
source [file join $root benches residue.tcl]

namespace eval ::whole {
    variable period 3.125e-9
    variable release 10e-9
    # the counter leaves phase 0 at the third clock edge after release
    variable first_frame 13.5e-9
    variable outputs {stb d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5}
    variable supplies {vdda vddd vr1p vr1n vr2p vr2n vcm}
    # comparator inputs, clock and output for the decision audit; both
    # comparators see their top plates crossed, and comparator 1's dummy
    # decision in its zero is told apart by the zero line
    variable audited {
        comparator1 {v(xadc.top1n) v(xadc.top1p) v(xadc.ck1) v(xadc.cmp1p) v(xadc.az)} 0.5e-3
        comparator2 {v(xadc.top2n) v(xadc.top2p) v(xadc.ck2) v(xadc.cmp2p)} 1e-3
    }
}

proc ::whole::require {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

# a command bench starts in the project root and works in its run folder
proc ::whole::setup {} {
    set root [pwd]
    set header [file normalize [require SIGNOFF_HEADER]]
    set netlist [file normalize [require SIGNOFF_NETLIST]]
    set vddd [require SIGNOFF_VDDD]
    set vdd [require SIGNOFF_VDD]
    cd [require SIGNOFF_DIR]
    return [list $root $header $netlist $vddd $vdd]
}

# runs a bench body, and turns any error into one line and a failed exit
proc ::whole::main {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$name: [lindex [split $message \n] 0]"
        exit 1
    }
}

# a per-frame list, its last value kept to the end of the run
proc ::whole::padded {values count} {
    while {[llength $values] < $count} {
        lappend values [lindex $values end]
    }
    return $values
}

proc ::whole::level {bit} {
    return [expr {$bit ? {{vddd}} : 0}]
}

# a logic input that takes each value of a list at the given times
proc ::whole::steps {times values} {
    set text "pwl(0 [level [lindex $values 0]]"
    set previous [lindex $values 0]
    foreach at [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value != $previous} {
            append text " [format %.5g $at] [level $previous] [format %.5g [expr {$at + 100e-12}]] [level $value]"
            set previous $value
        }
    }
    return "$text)"
}

# options: stop, amplitude (differential peak, 0.6 V at full scale), frequency, phase_deg,
# pd_release (s, {} to stay in power-down, never to stay awake), cal, optional per-frame
# lists force, fcode, hold changed just after each strobe, and power_from with an
# optional power_to (s, stop by default)
proc ::whole::deck {root header netlist options} {
    variable period
    variable first_frame
    variable outputs
    variable supplies
    variable audited
    set stop [dict get $options stop]
    set amplitude [expr {[dict get $options amplitude] / 2.0}]
    set frequency [dict get $options frequency]
    set phase [dict get $options phase_deg]

    set deck "thalix whole circuit\n.include $header\n.include $netlist\n"
    foreach name {sar1 sar2 thalix} {
        append deck ".include [file join $root cells $name.spice]\n"
    }
    append deck "\nvdda vdda 0 {vdd}\nvddd vddd 0 {vddd}\n"
    append deck "vcm vcms 0 0.8\nrcm vcms vcm 100\n"
    append deck "vr1p r1ps 0 1.1\nrr1p r1ps vref1p 10\nvr1n r1ns 0 0.5\nrr1n r1ns vref1n 10\n"
    append deck "vr2p r2ps 0 1.1\nrr2p r2ps vref2p 10\nvr2n r2ns 0 0.5\nrr2n r2ns vref2n 10\n"
    append deck "vinp inps 0 sin(0.8 $amplitude $frequency 0 0 $phase)\nrinp inps vinp 50\n"
    append deck "vinn inns 0 sin(0.8 $amplitude $frequency 0 0 [expr {$phase + 180}])\nrinn inns vinn 50\n"
    append deck "vclk clks 0 pulse(0 {vddd} 1n 100p 100p [expr {$period / 2 - 100e-12}] $period)\nrclk clks clk 50\n"

    set release [dict get $options pd_release]
    if {$release eq {}} {
        append deck "vpd pds 0 {vddd}\n"
    } elseif {$release eq "never"} {
        append deck "vpd pds 0 0\n"
    } else {
        append deck "vpd pds 0 pwl(0 {vddd} $release {vddd} [expr {$release + 100e-12}] 0)\n"
    }
    append deck "rpd pds pd 500\n"

    set cal [dict get $options cal]
    for {set bit 0} {$bit < 5} {incr bit} {
        append deck "vcal$bit cal${bit}s 0 [level [expr {($cal >> $bit) & 1}]]\nrcal$bit cal${bit}s cal$bit 500\n"
    }

    # frame controls change 1 ns after each strobe, as the search would
    set count [expr {int(ceil($stop / (16 * $period)))}]
    set times {}
    for {set frame 0} {$frame < $count} {incr frame} {
        lappend times [expr {$first_frame + $frame * 16 * $period + 6.5 * $period + 1e-9}]
    }
    foreach name {force hold} {
        set values [lrepeat $count 0]
        if {[dict exists $options $name]} {
            set values [padded [dict get $options $name] $count]
        }
        append deck "v$name ${name}s 0 [steps $times $values]\nr$name ${name}s $name 500\n"
    }
    set codes [lrepeat $count 0]
    if {[dict exists $options fcode]} {
        set codes [padded [dict get $options fcode] $count]
    }
    for {set bit 0} {$bit < 5} {incr bit} {
        set values {}
        foreach code $codes {
            lappend values [expr {($code >> $bit) & 1}]
        }
        append deck "vfc$bit fc${bit}s 0 [steps $times $values]\nrfc$bit fc${bit}s fcode$bit 500\n"
    }

    append deck "\nxadc vdda 0 vddd 0 vinp vinn vcm vref1p vref1n vref2p vref2n clk pd\n"
    append deck "+ cal0 cal1 cal2 cal3 cal4 force fcode0 fcode1 fcode2 fcode3 fcode4 hold\n"
    append deck "+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 stb thalix\n"
    append deck "* output loads, thalix_cal inputs and wiring, estimates\n"
    foreach name $outputs {
        append deck "c$name $name 0 10f\n"
    }

    # trapezoidal steps of 64 ps across the regeneration inverted latch
    # decisions, so whole-circuit runs integrate with gear
    append deck ".option method=gear klu\n"

    append deck "\n.control\nset num_threads=1\n"
    set saves {}
    foreach name $outputs {
        lappend saves "v($name)"
    }
    foreach name $supplies {
        lappend saves "i($name)"
    }
    foreach node {vdda vddd r1ps r1ns r2ps r2ns vcms} {
        lappend saves "v($node)"
    }
    set probes {}
    foreach {name columns resolution} $audited {
        lappend probes {*}$columns
    }
    append deck "save $saves $probes\n"
    append deck "tran 1n [format %.5g $stop]\n"
    append deck "set wr_singlescale\nset wr_vecnames\nwrdata codes.txt [lrange $saves 0 [llength $outputs]-1]\n"
    append deck "wrdata audit.txt $probes\n"
    if {[dict exists $options power_from]} {
        set from [dict get $options power_from]
        set terms {}
        foreach name $supplies {
            set node [dict get {vdda vdda vddd vddd vr1p r1ps vr1n r1ns vr2p r2ps vr2n r2ns vcm vcms} $name]
            lappend terms "v($node)*i($name)"
        }
        append deck "let power = -([join $terms +])\n"
        set to $stop
        if {[dict exists $options power_to]} {
            set to [dict get $options power_to]
        }
        append deck "meas tran power_avg avg power from=$from to=[format %.5g $to]\n"
        append deck "let power_mw = power_avg*1e3\necho \"power_mw = \$&power_mw\"\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

# a figure that a deck echoed as "name = number"
proc ::whole::figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log line value]} {
        error "no $name in the log"
    }
    return [::measure::check_number $value $name]
}

# one ngspice run in the working folder, waited for; returns its log
proc ::whole::simulate {name text} {
    set channel [open $name.sp w]
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name.sp: [lindex [split $message \n] 0]"
    }
    set channel [open $name.log r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^Error.*$} $log line]} {
        error "$name.log: $line"
    }
    return $log
}

# writes the deck into its own folder and starts ngspice there
proc ::whole::start {root header netlist options folder} {
    file mkdir $folder
    set channel [open [file join $folder whole.sp] w]
    puts -nonewline $channel [deck $root $header $netlist $options]
    close $channel

    set here [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -b whole.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0
    return [list $pipe [open [file join $folder whole.log] w] $folder]
}

proc ::whole::copy {pipe log} {
    variable running
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set running($pipe) 0
    }
}

# every run is read to its end and closed before the first failure is raised,
# so that no ngspice is left running. the logs come back in the order of the runs
proc ::whole::finish {runs} {
    variable running
    foreach run $runs {
        lassign $run pipe log
        set running($pipe) 1
        fileevent $pipe readable [list ::whole::copy $pipe $log]
    }
    foreach run $runs {
        set pipe [lindex $run 0]
        while {$running($pipe)} {
            vwait ::whole::running($pipe)
        }
    }

    set logs {}
    set failures {}
    foreach run $runs {
        lassign $run pipe log folder
        close $log
        unset running($pipe)
        fconfigure $pipe -blocking 1
        set status [catch {close $pipe} message]
        set channel [open [file join $folder whole.log] r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^Error.*$} $text line]} {
            lappend failures "[file join $folder whole.log]: $line"
        } elseif {$status} {
            lappend failures "ngspice failed on [file join $folder whole.sp]: [lindex [split $message \n] 0]"
        } elseif {![file exists [file join $folder codes.txt]]} {
            lappend failures "the whole-circuit run in $folder wrote no codes.txt"
        }
        lappend logs $text
    }
    if {[llength $failures] > 0} {
        error [join $failures "; "]
    }
    return $logs
}

proc ::whole::run {root header netlist options {folder .}} {
    return [lindex [finish [list [start $root $header $netlist $options $folder]]] 0]
}

# calibration code for this corner from a trim search on the residue path
proc ::whole::trim {root header netlist} {
    set code [::trim::binary_search [list ::residue::gain $root $header $netlist] 4.0 5]
    return $code
}

# decisions of both comparators that disagree with the sign of their input
# 10 ps before the clock edge, beyond the comparator's resolution. the
# decisions before the first strobe are not judged, because they convert no
# sample and comparator 2 then sees its top plates near ground after power-down
proc ::whole::audit_counts {vdd vddd {folder .}} {
    variable audited
    set first [lindex [::measure::strobe_times [::measure::read_wrdata [file join $folder codes.txt]] $vddd] 0]
    set data [::measure::read_wrdata [file join $folder audit.txt]]
    set counts [dict create]
    foreach {name columns resolution} $audited {
        set result [::measure::decision_audit $data $columns [list $vddd $vdd] 10e-12 $resolution $first]
        set wrong [dict get $result wrong]
        set label [expr {$folder eq "." ? $name : "$folder $name"}]
        foreach entry $wrong {
            lassign $entry edge input kind
            puts stderr "$label: $kind decision at [format %.3f [expr {$edge * 1e9}]] ns,\
                input [format %.2f [expr {$input * 1e3}]] mV"
        }
        dict set counts ${name}_decisions [dict get $result decisions]
        dict set counts ${name}_before_first_strobe [dict get $result skipped]
        if {[dict get $result dummies] > 0} {
            dict set counts ${name}_in_zero [dict get $result dummies]
        }
        dict set counts ${name}_wrong [llength $wrong]
    }
    return $counts
}

proc ::whole::audit_lines {counts} {
    set lines {}
    dict for {name count} $counts {
        lappend lines "$name = $count"
    }
    return [join $lines \n]
}

# a logic line of a record from start on as a pwl source starting at 0, with
# 100 ps edges at its crossings
proc ::whole::replay {data name vddd start} {
    set times [::measure::column $data time]
    set values [::measure::column $data v($name)]
    set index [lsearch -sorted -real -bisect $times $start]
    set level [expr {[lindex $values [expr {max($index, 0)}]] > $vddd / 2 ? 1 : 0}]
    set points "0 [level $level]"
    foreach at [::measure::crossings $times $values [expr {$vddd / 2}]] {
        if {$at <= $start} {
            continue
        }
        set at [expr {$at - $start}]
        append points " [format %.5g $at] [level $level]"
        set level [expr {!$level}]
        append points " [format %.5g [expr {$at + 100e-12}]] [level $level]"
    }
    return "pwl($points)"
}

# thalix_cal's gate netlist replays the strobe and codes of a record from one
# frame before the window on, released from reset at the start, so it is still
# counting the strobes that it ignores, which toggles more than the calibrated
# state. a gate-level frame costs about 40 s of one core, so the window is short.
# returns the average power in mW over the window
proc ::whole::calibration_power {header netlist vddd record from to} {
    variable outputs
    variable period
    set start [expr {$from - 16 * $period}]
    set data [::measure::read_wrdata $record]
    set deck "thalix_cal power\n.include $header\n.include $netlist\n\nvddd vddd 0 {vddd}\nvpd pd 0 0\n"
    append deck "vrst rsts 0 pwl(0 0 5n 0 5.1n {vddd})\nrrst rsts rst_n 500\n"
    foreach name $outputs {
        append deck "v$name ${name}_s 0 [replay $data $name $vddd $start]\nr$name ${name}_s $name 500\n"
    }
    append deck "\nxcal vddd 0 stb rst_n pd d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5\n"
    append deck "+ cal0 cal1 cal2 cal3 cal4 force fcode0 fcode1 fcode2 fcode3 fcode4 hold\n"
    append deck "+ cal_done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 thalix_cal\n"
    append deck "\n.control\nset num_threads=1\nsave i(vddd)\n"
    append deck "tran 0.1n [format %.5g [expr {$to - $start}]]\n"
    append deck "meas tran current avg i(vddd) from=[format %.5g [expr {$from - $start}]] to=[format %.5g [expr {$to - $start}]]\n"
    append deck "let power_mw = -current*$vddd*1e3\necho \"calibration_power_mw = \$&power_mw\"\n.endc\n.end\n"
    set log [simulate calibration_power $deck]
    if {![regexp -line {^calibration_power_mw = (\S+)$} $log -> power]} {
        error "calibration_power.log has no power figure"
    }
    return [::measure::check_number $power "thalix_cal power"]
}

proc ::whole::audit {vdd vddd {folder .}} {
    return [audit_lines [audit_counts $vdd $vddd $folder]]
}
