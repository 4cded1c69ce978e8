package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossed.tcl]

set met {comparator2 sf: resolve_cm060_ns=0.45633, resolve_ns=0.45633, wrong=0
row comparator2_resolve, met on the schematic: 0.456327 ns (at most 1.2) at sf
Not a sign-off. Schematic of comparator2; runs in build/crossed/runs/sf_comparator2/spec}

set missed {mdac_thd fs: tau_ns=2.5, thd_db=-46.9
row mdac_thd, missed on the schematic: -46.9 dB (at most -48) at fs}

test crossed-1.1 {a met row passes with its figures} {
    ::crossed::verdict $met 0 comparator2 sf
} {pass {1 met} {resolve_cm060_ns=0.45633, resolve_ns=0.45633, wrong=0}}

test crossed-1.2 {a missed row fails and is named} {
    lrange [::crossed::verdict $missed 0 mdac_thd fs] 0 1
} {FAIL {mdac_thd missed on the schematic: -46.9 dB (at most -48) at fs}}

test crossed-1.3 {a bench without a row passes on its figures} {
    lrange [::crossed::verdict "sampling fs: track_error_mv=0.005" 0 sampling fs] 0 1
} {pass {no row}}

test crossed-1.4 {figures of another corner are not taken} {
    lrange [::crossed::verdict $met 0 comparator2 fs] 0 1
} {FAIL {no figures printed}}

test crossed-1.5 {a failed run fails even with met rows} {
    lrange [::crossed::verdict $met 1 comparator2 sf] 0 1
} {FAIL {signoff sim exited with 1}}

test crossed-1.6 {a run without an exit status fails} {
    lrange [::crossed::verdict $met {} comparator2 sf] 0 1
} {FAIL {no exit status}}

test crossed-1.7 {an empty output fails} {
    lrange [::crossed::verdict {} 0 bias sf] 0 1
} {FAIL {no figures printed}}

test crossed-1.8 {a row that was not measured fails} {
    lindex [::crossed::verdict "bias sf: start_ns=nan\nrow bias_startup, not measured: 1 of 1 runs gave no value" 0 bias sf] 0
} FAIL

test crossed-1.9 {summary counts failures over every corner and bench} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] crossed-test-[pid]]
    file mkdir $folder
    foreach {name text status} [list sf_comparator2 $met 0 fs_mdac_thd $missed 0 fs_comparator2 {} 1] {
        set channel [open [file join $folder $name.txt] w]
        puts $channel $text
        close $channel
        set channel [open [file join $folder $name.status] w]
        puts $channel $status
        close $channel
    }
    lassign [::crossed::summary $folder {sf fs} {comparator2 mdac_thd}] text failures
    file delete -force $folder
    list $failures [lindex [split $text \n] end]
} {3 {3 failed of 4 runs}}

cleanupTests
