package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

# a record of clock cycles of 1 ns: the clock rises at k + 0.5 ns and falls
# at k + 1 ns; each cycle is {input_mv output_level}, the input holding until
# 6 ps after its edge and the output settling 0.2 ns after it
proc record {cycles {vdd 1.2}} {
    set data [dict create time {} v(inp) {} v(inn) {} v(clk) {} v(out) {}]
    set level [lindex $cycles 0 1]
    set count [llength $cycles]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $cycles $index] input new_level
        set next [lindex $cycles [expr {min($index + 1, $count - 1)}] 0]
        set base [expr {$index * 1e-9}]
        foreach {offset clock value out} [list \
                0.0 0 $input $level \
                0.495e-9 0 $input $level \
                0.505e-9 1 $input $level \
                0.506e-9 1 $next $level \
                0.7e-9 1 $next $new_level \
                0.99e-9 1 $next $new_level] {
            dict lappend data time [expr {$base + $offset}]
            dict lappend data v(inp) [expr {0.8 + $value * 0.5e-3}]
            dict lappend data v(inn) [expr {0.8 - $value * 0.5e-3}]
            dict lappend data v(clk) [expr {$clock * $vdd}]
            dict lappend data v(out) [expr {$out * $vdd}]
        }
        set level $new_level
    }
    dict lappend data time [expr {$count * 1e-9}]
    foreach name {v(inp) v(inn) v(out)} {
        dict lappend data $name [lindex [dict get $data $name] end]
    }
    dict lappend data v(clk) 0.0
    return $data
}

proc audit {data {resolution 0.5e-3} {columns {v(inp) v(inn) v(clk) v(out)}}} {
    measure::decision_audit $data $columns {1.2 1.2} 10e-12 $resolution
}

proc count {result} {
    list [dict get $result decisions] [llength [dict get $result wrong]]
}

test audit-1.1 {every decision right} {
    count [audit [record {{5 1} {-5 0} {5 1} {-3 0}}]]
} {4 0}

test audit-1.2 {one inverted decision, its edge and input} {
    set wrong [dict get [audit [record {{5 1} {-5 1} {5 1}}]] wrong]
    lassign [lindex $wrong 0] edge input kind
    list [llength $wrong] [format %.2f [expr {$edge * 1e9}]] [format %.1f [expr {$input * 1e3}]] $kind
} {1 1.50 -5.0 inverted}

test audit-1.3 {input read before the clock edge, not after} {
    # each input flips 6 ps after the edge that decided it
    count [audit [record {{5 1} {-5 0} {5 1} {-5 0}}]]
} {4 0}

test audit-1.4 {output read at the end of the evaluation} {
    # the output moves 0.2 ns after the edge, so reading it at the edge fails
    count [audit [record {{5 0} {-5 1} {5 0}}]]
} {3 3}

test audit-1.5 {swapped inputs invert every counted decision} {
    count [audit [record {{5 1} {-5 0} {5 1}}] 0.5e-3 {v(inn) v(inp) v(clk) v(out)}]
} {3 3}

test audit-1.6 {an output between the rails is undecided} {
    set wrong [dict get [audit [record {{5 1} {-5 0.5} {5 1}}]] wrong]
    lindex $wrong 0 2
} undecided

test audit-1.7 {inputs within the resolution are not judged} {
    list [count [audit [record {{0.8 0} {-0.8 1}} ] 1e-3]] \
        [count [audit [record {{0.8 0} {-0.8 1}}] 0.5e-3]]
} {{2 0} {2 2}}

test audit-1.8 {a missing column fails} -body {
    audit [record {{5 1}}] 0.5e-3 {v(inp) v(inn) v(ck) v(out)}
} -returnCodes error -match glob -result {record has no column v(ck)*}

test audit-1.9 {a record without a clock cycle fails} -body {
    set data [record {{5 1} {5 1}}]
    dict set data v(clk) [lrepeat [llength [dict get $data time]] 0.0]
    audit $data
} -returnCodes error -match glob -result {no complete clock cycle*}

test audit-1.10 {a garbled value fails} -body {
    set data [record {{5 1} {5 1}}]
    dict set data v(inp) [lreplace [dict get $data v(inp)] 2 2 nan]
    audit $data
} -returnCodes error -match glob -result {*not a number*}

test audit-1.11 {a negative resolution fails} -body {
    audit [record {{5 1}}] -1e-3
} -returnCodes error -match glob -result {*must not be negative}

test audit-1.13 {decisions before the start are not judged} {
    set data [record {{5 0} {-5 1} {5 1} {-5 0}}]
    list [count [measure::decision_audit $data {v(inp) v(inn) v(clk) v(out)} {1.2 1.2} 10e-12 0.5e-3 2e-9]] \
        [dict get [measure::decision_audit $data {v(inp) v(inn) v(clk) v(out)} {1.2 1.2} 10e-12 0.5e-3 2e-9] skipped]
} {{2 0} 2}

test audit-1.14 {a wrong decision after the start is judged} {
    count [measure::decision_audit [record {{5 1} {-5 0} {5 0} {-5 0}}] {v(inp) v(inn) v(clk) v(out)} \
        {1.2 1.2} 10e-12 0.5e-3 2e-9]
} {2 1}

test audit-1.15 {a garbled start fails} -body {
    measure::decision_audit [record {{5 1}}] {v(inp) v(inn) v(clk) v(out)} {1.2 1.2} 10e-12 0.5e-3 soon
} -returnCodes error -match glob -result {audit start is not a number*}

test audit-1.16 {a zero output level fails, named as such} -body {
    measure::decision_audit [record {{5 1}}] {v(inp) v(inn) v(clk) v(out)} {1.2 0} 10e-12 0.5e-3
} -returnCodes error -result {output level must be positive, not 0}

test audit-1.12 {audit of a written record} {
    set data [measure::read_wrdata [file join $root tests cases audit.txt]]
    count [measure::decision_audit $data {v(xadc.top1n) v(xadc.top1p) v(xadc.ck1) v(xadc.cmp1p)} \
        {1.2 1.2} 10e-12 0.5e-3]
} {2 1}

# the same record with a zero line, high over the cycles listed
proc gated {cycles high} {
    set data [record $cycles]
    set zero {}
    foreach time [dict get $data time] {
        set cycle [expr {int(floor($time / 1e-9 + 1e-6))}]
        lappend zero [expr {$cycle in $high ? 1.2 : 0.0}]
    }
    dict set data v(zero) $zero
    return $data
}

test audit-1.17 {a wrong decision while the zero line is high is counted apart} {
    set result [measure::decision_audit [gated {{5 1} {-5 1} {5 1} {-5 0}} {1}] \
        {v(inp) v(inn) v(clk) v(out) v(zero)} {1.2 1.2} 10e-12 0.5e-3]
    list {*}[count $result] [dict get $result dummies]
} {3 0 1}

test audit-1.18 {the same wrong decision is judged with the zero line low} {
    set result [measure::decision_audit [gated {{5 1} {-5 1} {5 1} {-5 0}} {3}] \
        {v(inp) v(inn) v(clk) v(out) v(zero)} {1.2 1.2} 10e-12 0.5e-3]
    list {*}[count $result] [dict get $result dummies]
} {3 1 1}

test audit-1.19 {a missing zero line fails} -body {
    measure::decision_audit [record {{5 1}}] {v(inp) v(inn) v(clk) v(out) v(zero)} {1.2 1.2} 10e-12 0.5e-3
} -returnCodes error -match glob -result {*v(zero)*}

test audit-1.20 {six columns fail} -body {
    measure::decision_audit [record {{5 1}}] {v(inp) v(inn) v(clk) v(out) v(a) v(b)} {1.2 1.2} 10e-12 0.5e-3
} -returnCodes error -match glob -result {audit columns are*}

cleanupTests
