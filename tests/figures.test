package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set figures [file join $root tcl figures.tcl]
set scratch_files {}
set pi [expr {acos(-1.0)}]

# records in the wrdata layout, one frame every 50 ns. The bits of frame k
# change 5 ns into the frame and STB rises at 20 ns, so edge k is at
# 50 k + 20.1 ns, moved by shift seconds.
proc write_record {codes vddd {shift 0}} {
    set names {time v(stb)}
    foreach {word width} {d1 5 d2 6} {
        for {set bit 0} {$bit < $width} {incr bit} {
            lappend names v(${word}_$bit)
        }
    }
    lappend names i(vdda)

    set lines [list " [join $names {  }]"]
    set previous [lindex $codes 0]
    set frame 0
    foreach code $codes {
        set start [expr {50e-9 * $frame}]
        foreach {offset strobe word} {0 0 previous 5.0 0 previous 5.1 0 code 20.0 0 code 20.2 1 code 30.0 1 code 30.2 0 code} {
            set value [set $word]
            set d1 [expr {$value / 32}]
            set d2 [expr {$value % 32 + 16}]
            set fields [list [expr {$start + $offset * 1e-9 + $shift}] [expr {$strobe * $vddd}]]
            foreach {bits width} [list $d1 5 $d2 6] {
                for {set bit 0} {$bit < $width} {incr bit} {
                    lappend fields [expr {(($bits >> $bit) & 1) * $vddd}]
                }
            }
            lappend fields -6.1e-4
            set line {}
            foreach field $fields {
                append line [format " %.8e " $field]
            }
            lappend lines $line
        }
        set previous $code
        incr frame
    }

    set channel [file tempfile path thalix-record.txt]
    puts $channel [join $lines \n]
    close $channel
    lappend ::scratch_files $path
    return $path
}

proc wake_codes {{errors {}}} {
    set codes [lrepeat 8 0]
    for {set k 8} {$k < 32} {incr k} {
        set time [expr {(50 * $k + 20.1) * 1e-9}]
        lappend codes [expr {round(511.3 + 456.3 * cos(2 * $::pi * 0.97e6 * $time + 0.4))}]
    }
    foreach {index error} $errors {
        lset codes $index [expr {[lindex $codes $index] + $error}]
    }
    return $codes
}

# 32 coherent samples, 3 cycles, harmonic 3 at -40 dBc, after and before other
# codes; a part of them from first to last
proc convert_codes {{first 0} {last 31}} {
    set codes [lrepeat 8 0]
    for {set n $first} {$n <= $last} {incr n} {
        set angle [expr {2 * $::pi * 3 * $n / 32 + 0.3}]
        lappend codes [expr {round(511.5 + 456.3 * cos($angle) + 4.563 * cos(3 * $angle))}]
    }
    return [concat $codes [lrepeat 4 1023]]
}

proc run_figures {args} {
    set channel [file tempfile errors thalix-figures.err]
    close $channel
    set status 0
    if {[catch {exec [info nameofexecutable] $::figures {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $errors
            return -code error $output
        }
        set status [lindex $code 2]
        set output [string trim [string map {{child process exited abnormally} {}} $output]]
    }
    set channel [open $errors r]
    set message [string trimright [read $channel] \n]
    close $channel
    file delete $errors
    return [list $status $output $message]
}

proc parse_figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

proc fails_cleanly {result} {
    lassign $result status output message
    list [expr {$status != 0}] $output [llength [split $message \n]] [string match {figures: *} $message]
}

# wake

set wake_options {--vddd 1.2 --from-ns 400 --frequency-hz 0.97e6 --count 16}

test figures-1.1 {wake record of 16 samples from 400 ns} {
    lassign [run_figures wake [write_record [wake_codes] 1.2] {*}$wake_options] status output
    set result [parse_figures $output]
    list $status [dict keys $result] [dict get $result samples] \
        [within [dict get $result error_lsb] 0.3 0.75] [within [dict get $result sinad_db] 59 64]
} {0 {error_lsb sinad_db samples} 16 1 1}

test figures-1.2 {samples before the cut are left out} {
    set record [write_record [wake_codes] 1.2]
    set early [parse_figures [lindex [run_figures wake $record --vddd 1.2 --from-ns 300 --frequency-hz 0.97e6 --count 16] 1]]
    set late [parse_figures [lindex [run_figures wake $record --vddd 1.2 --from-ns 420.2 --frequency-hz 0.97e6 --count 16] 1]]
    list [dict get $early samples] [expr {[dict get $early error_lsb] > 50}] \
        [dict get $late samples] [within [dict get $late error_lsb] 0.3 0.75]
} {16 1 16 1}

test figures-1.3 {a code 3 LSB high} {
    set result [parse_figures [lindex [run_figures wake [write_record [wake_codes {14 3 20 -1}] 1.2] {*}$wake_options] 1]]
    within [dict get $result error_lsb] 2.2 3.0
} 1

test figures-1.4 {a code 3 LSB low, found at VDDD 1.14 V} {
    set result [parse_figures [lindex [run_figures wake [write_record [wake_codes {14 1 20 -3}] 1.14] \
        --vddd 1.14 --from-ns 400 --frequency-hz 0.97e6 --count 16] 1]]
    within [dict get $result error_lsb] 2.2 3.0
} 1

test figures-1.5 {samples after the first 16 are not fitted} {
    set record [write_record [wake_codes {26 5}] 1.2]
    set short [parse_figures [lindex [run_figures wake $record {*}$wake_options] 1]]
    set long [parse_figures [lindex [run_figures wake $record --vddd 1.2 --from-ns 400 --frequency-hz 0.97e6 --count 24] 1]]
    list [within [dict get $short error_lsb] 0.3 0.75] [dict get $long samples] [expr {[dict get $long error_lsb] > 3.5}]
} {1 24 1}

test figures-1.6 {fitted at a frequency 3% off} {
    set result [parse_figures [lindex [run_figures wake [write_record [wake_codes] 1.2] \
        --vddd 1.2 --from-ns 400 --frequency-hz 1.0e6 --count 16] 1]]
    list [expr {[dict get $result error_lsb] > 4}] [expr {[dict get $result sinad_db] < 56}]
} {1 1}

test figures-1.7 {fewer samples after the cut than the count} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --vddd 1.2 --from-ns 1300 --frequency-hz 0.97e6 --count 16]
} {1 {} 1 1}

test figures-1.8 {one sample fewer than the count} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --vddd 1.2 --from-ns 450 --frequency-hz 0.97e6 --count 24]
} {1 {} 1 1}

test figures-1.9 {frequency missing} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --vddd 1.2 --from-ns 400 --count 16]
} {1 {} 1 1}

test figures-1.10 {count missing} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --vddd 1.2 --from-ns 400 --frequency-hz 0.97e6]
} {1 {} 1 1}

test figures-1.11 {frequency of zero} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --vddd 1.2 --from-ns 400 --frequency-hz 0 --count 16]
} {1 {} 1 1}

test figures-1.12 {count that is not a whole number} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --vddd 1.2 --from-ns 400 --frequency-hz 0.97e6 --count 15.5]
} {1 {} 1 1}

test figures-1.13 {two records for one wake fit} {
    set record [write_record [wake_codes] 1.2]
    fails_cleanly [run_figures wake $record $record {*}$wake_options]
} {1 {} 1 1}

# convert

test figures-2.1 {coherent record with harmonic 3} {
    lassign [run_figures convert [write_record [convert_codes] 1.2] --vddd 1.2 --from-ns 400 --count 32] status output
    set result [parse_figures $output]
    list $status [dict keys $result] [dict get $result samples] \
        [within [dict get $result sndr_db] 39.4 40.4] [within [dict get $result sfdr_db] 39.5 40.5] \
        [within [dict get $result hd3_db] -40.5 -39.5]
} {0 {sndr_db sfdr_db hd3_db samples} 32 1 1 1}

test figures-2.2 {given cycle count that matches} {
    lassign [run_figures convert [write_record [convert_codes] 1.2] --vddd 1.2 --from-ns 400 --count 32 --cycles 3] status output
    list $status [within [dict get [parse_figures $output] hd3_db] -40.5 -39.5]
} {0 1}

test figures-2.3 {given cycle count that does not match} {
    fails_cleanly [run_figures convert [write_record [convert_codes] 1.2] --vddd 1.2 --from-ns 400 --count 32 --cycles 5]
} {1 {} 1 1}

test figures-2.4 {record shorter than the count} {
    fails_cleanly [run_figures convert [write_record [convert_codes] 1.2] --vddd 1.2 --from-ns 400 --count 64]
} {1 {} 1 1}

# two records of 16 samples joined, first then second

test figures-2.5 {two records joined} {
    set first [write_record [convert_codes 0 15] 1.2]
    set second [write_record [convert_codes 16 31] 1.2]
    lassign [run_figures convert $first $second --vddd 1.2 --from-ns 400 --count 16 --cycles 3 --max-skew-ps 10] status output
    set result [parse_figures $output]
    list $status [dict keys $result] [dict get $result samples] [dict get $result strobe_skew_ps] \
        [within [dict get $result sndr_db] 39.4 40.4] [within [dict get $result hd3_db] -40.5 -39.5]
} {0 {sndr_db sfdr_db hd3_db samples strobe_skew_ps} 32 0.00 1 1}

test figures-2.6 {strobe times 8 ps apart} {
    set first [write_record [convert_codes 0 15] 1.2]
    set second [write_record [convert_codes 16 31] 1.2 8e-12]
    lassign [run_figures convert $first $second --vddd 1.2 --from-ns 400 --count 16 --cycles 3 --max-skew-ps 10] status output
    list $status [within [dict get [parse_figures $output] strobe_skew_ps] 7.9 8.1]
} {0 1}

test figures-2.7 {strobe times 12 ps apart} {
    set first [write_record [convert_codes 0 15] 1.2]
    set second [write_record [convert_codes 16 31] 1.2 -12e-12]
    fails_cleanly [run_figures convert $first $second --vddd 1.2 --from-ns 400 --count 16 --cycles 3 --max-skew-ps 10]
} {1 {} 1 1}

test figures-2.8 {second record one sample short} {
    set first [write_record [convert_codes 0 15] 1.2]
    set second [write_record [lrange [convert_codes 16 31] 0 end-4] 1.2]
    set shorter [write_record [lrange [convert_codes 16 31] 0 end-5] 1.2]
    concat [lindex [run_figures convert $first $second --vddd 1.2 --from-ns 400 --count 16 --cycles 3] 0] \
        [fails_cleanly [run_figures convert $first $shorter --vddd 1.2 --from-ns 400 --count 16 --cycles 3]]
} {0 1 {} 1 1}

test figures-2.9 {second record missing} {
    set first [write_record [convert_codes 0 15] 1.2]
    fails_cleanly [run_figures convert $first [file join $root tests cases no_such_record.txt] \
        --vddd 1.2 --from-ns 400 --count 16 --cycles 3]
} {1 {} 1 1}

# bad input

test figures-3.1 {missing record} {
    fails_cleanly [run_figures wake [file join $root tests cases no_such_record.txt] {*}$wake_options]
} {1 {} 1 1}

test figures-3.2 {garbled record} {
    set path [write_record [wake_codes] 1.2]
    set channel [open $path a]
    puts $channel " 1.7e-06  0.0  1.2  **********"
    close $channel
    fails_cleanly [run_figures wake $path {*}$wake_options]
} {1 {} 1 1}

test figures-3.3 {VDDD missing} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --from-ns 400 --frequency-hz 0.97e6 --count 16]
} {1 {} 1 1}

test figures-3.4 {VDDD not a number} {
    fails_cleanly [run_figures wake [write_record [wake_codes] 1.2] --vddd high --from-ns 400 --frequency-hz 0.97e6 --count 16]
} {1 {} 1 1}

test figures-3.5 {unknown measurement} {
    fails_cleanly [run_figures thd [write_record [wake_codes] 1.2] --vddd 1.2]
} {1 {} 1 1}

test figures-3.6 {no arguments} {
    fails_cleanly [run_figures]
} {1 {} 1 1}

test figures-3.7 {the real ngspice record is too short for a wake fit} {
    fails_cleanly [run_figures wake [file join $root tests cases codes.txt] --vddd 1.14 --from-ns 400 --frequency-hz 1.01e6 --count 16]
} {1 {} 1 1}

foreach path $scratch_files {
    file delete $path
}
cleanupTests
