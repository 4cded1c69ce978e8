package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl plotdata.tcl]

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# residue logs of a sweep whose gain falls by 0.01 a code from 4.5
proc sweep_folder {name} {
    set folder [makeDirectory $name]
    for {set code 0} {$code < 32} {incr code} {
        set high [expr {(4.5 - 0.01 * $code) * 0.0375 / 2}]
        write_file [file join $folder gain$code.log] "x\nresidue 0 [expr {-$high}]\nresidue 1 $high\n"
    }
    return $folder
}

test plotdata-gains-1 {gains of the first and last code from their residues} -body {
    set lines [split [gains [sweep_folder sweep]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {33 code,gain 0,4.50000 31,4.19000}

test plotdata-gains-2 {a log without its residues fails} -body {
    set folder [sweep_folder broken]
    write_file [file join $folder gain7.log] "residue 0 0.01\n"
    gains $folder
} -returnCodes error -match glob -result {gain7.log has no residues}

test plotdata-gains-3 {a missing log fails} -body {
    set folder [sweep_folder short]
    file delete [file join $folder gain31.log]
    gains $folder
} -returnCodes error -match glob -result {*gain31.log*}

test plotdata-spectrum-1 {a coherent sine reads 0 dB at its bin and far below elsewhere} -body {
    set path [makeFile {} codes.txt]
    set channel [open $path w]
    for {set n 0} {$n < 64} {incr n} {
        puts $channel [expr {round(512 + 400 * sin(2 * acos(-1) * 5 * $n / 64.0))}]
    }
    close $channel
    set lines [split [spectrum $path] \n]
    list [llength $lines] [lindex $lines 6] [expr {[lindex [split [lindex $lines 8] ,] 1] < -40}]
} -result {34 5,0.000 1}

test plotdata-spectrum-2 {a line that is not a number fails} -body {
    set path [makeFile "512\nfive\n" garbled.txt]
    spectrum $path
} -returnCodes error -match glob -result {*not a number*}

test plotdata-vddd-1 {the logic supply comes from the header} -body {
    set folder [makeDirectory header]
    write_file [file join $folder header.spice] "* ss_cold\n.param vdd=1.14\n.param vddd=1.14\n"
    folder_vddd $folder
} -result 1.14

test plotdata-vddd-2 {a header without vddd fails} -body {
    set folder [makeDirectory noheader]
    write_file [file join $folder header.spice] ".param vdd=1.14\n"
    folder_vddd $folder
} -returnCodes error -match glob -result {*sets no vddd}

cleanupTests
