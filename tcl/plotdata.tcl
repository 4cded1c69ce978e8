source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "usage: tclsh plotdata.tcl wake FOLDER | gains FOLDER | spectrum FILE"

# the logic supply of a run folder, from its header
proc folder_vddd {folder} {
    set channel [open [file join $folder header.spice] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param vddd=(\S+)$} $text -> vddd]} {
        error "[file join $folder header.spice] sets no vddd"
    }
    return [::measure::check_number $vddd vddd]
}

# the bench's stimulus and cut, read from the figures that it printed
proc wake {folder} {
    set channel [open [file join $folder command.log] r]
    set log [read $channel]
    close $channel
    if {![regexp -line {^samples = (\d+)$} $log -> count]} {
        error "[file join $folder command.log] gives no sample count"
    }
    set vddd [folder_vddd $folder]
    set from [expr {(10e-9 + 400e-9 + 57.8e-9)}]
    set frequency 1.01e6
    set times {}
    set codes {}
    foreach sample [::measure::dout_samples [::measure::read_wrdata [file join $folder codes.txt]] $vddd] {
        if {[lindex $sample 0] >= $from && [llength $codes] < $count} {
            lappend times [lindex $sample 0]
            lappend codes [lindex $sample 1]
        }
    }
    set fit [::measure::sine_fit_at $times $codes $frequency]
    set lines [list "time_ns,code,fit"]
    foreach time $times code $codes {
        set value [expr {[dict get $fit offset] + [dict get $fit amplitude] \
            * cos(2 * $::measure::pi * $frequency * $time + [dict get $fit phase])}]
        lappend lines [format "%.4f,%d,%.4f" [expr {$time * 1e9}] $code $value]
    }
    return [join $lines \n]
}

# residue gain of every calibration code from a cal_sweep run folder
proc gains {folder} {
    set lines [list "code,gain"]
    for {set code 0} {$code < 32} {incr code} {
        set channel [open [file join $folder gain$code.log] r]
        set log [read $channel]
        close $channel
        if {![regexp -line {^residue 0 (\S+)$} $log -> low] || ![regexp -line {^residue 1 (\S+)$} $log -> high]} {
            error "gain$code.log has no residues"
        }
        lappend lines [format "%d,%.5f" $code [expr {([::measure::check_number $high residue] \
            - [::measure::check_number $low residue]) / 0.0375}]]
    }
    return [join $lines \n]
}

# bin power in dB against the signal, from a file of codes one a line
proc spectrum {file} {
    set channel [open $file r]
    set codes {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne {}} {
            lappend codes [::measure::check_number [string trim $line] code]
        }
    }
    close $channel
    set power [::measure::spectrum $codes]
    set carrier [::measure::largest [lrange $power 1 end]]
    set lines [list "bin,db"]
    set bin 0
    foreach value $power {
        lappend lines [format "%d,%.3f" $bin [expr {10 * log10(max($value, 1e-30) / $carrier)}]]
        incr bin
    }
    return [join $lines \n]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2 || [lindex $argv 0] ni {wake gains spectrum}} {
        puts stderr $usage
        exit 2
    }
    if {[catch {[lindex $argv 0] [lindex $argv 1]} text]} {
        puts stderr "plotdata: $text"
        exit 1
    }
    puts $text
}
