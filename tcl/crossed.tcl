# one line for each run of the crossed target: signoff's own verdict on every
# row that the run printed, with its figures

namespace eval ::crossed {}

proc ::crossed::read_text {path} {
    if {![file isfile $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string map {\r {}} $text]
}

# a run fails when signoff sim failed, printed no figures, or found a row
# anything but met; a bench without a row passes on its figures alone
proc ::crossed::verdict {text status bench corner} {
    if {![string is integer -strict $status]} {
        return [list FAIL "no exit status" {}]
    }
    set figures {}
    set missed {}
    set rows 0
    foreach line [split $text \n] {
        if {[string first "$bench $corner: " $line] == 0} {
            set figures [string range $line [string length "$bench $corner: "] end]
        } elseif {[regexp {^row (\S+), (.*)$} $line -> row rest]} {
            incr rows
            if {![string match "met*" $rest]} {
                lappend missed "$row $rest"
            }
        }
    }
    if {$status != 0} {
        return [list FAIL "signoff sim exited with $status" $figures]
    }
    if {$figures eq {}} {
        return [list FAIL "no figures printed" {}]
    }
    if {[llength $missed] > 0} {
        return [list FAIL [join $missed "; "] $figures]
    }
    if {$rows == 0} {
        return [list pass "no row" $figures]
    }
    return [list pass "$rows met" $figures]
}

proc ::crossed::summary {folder corners benches} {
    set lines {}
    set failures 0
    foreach corner $corners {
        foreach bench $benches {
            set base [file join $folder ${corner}_$bench]
            set status [string trim [read_text $base.status]]
            lassign [verdict [read_text $base.txt] $status $bench $corner] result reason figures
            if {$result eq "FAIL"} {
                incr failures
            }
            lappend lines "$corner $bench: $result ($reason) $figures"
        }
    }
    lappend lines "$failures failed of [expr {[llength $corners] * [llength $benches]}] runs"
    return [list [join $lines \n] $failures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set split [lsearch -exact $argv --]
    if {[llength $argv] < 4 || $split < 2} {
        puts stderr "usage: crossed.tcl FOLDER CORNER... -- BENCH..."
        exit 2
    }
    set folder [lindex $argv 0]
    lassign [::crossed::summary $folder [lrange $argv 1 $split-1] [lrange $argv $split+1 end]] text failures
    set channel [open [file join $folder summary.txt] w]
    puts $channel $text
    close $channel
    puts $text
    exit [expr {$failures > 0}]
}
