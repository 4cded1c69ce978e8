source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "usage: tclsh figures.tcl wake FILE --vddd V --from-ns T --frequency-hz F --count N | convert FILE ?FILE ...? --vddd V --from-ns T --count N ?--cycles M? ?--max-skew-ps S? | pulses FILE --vddd V --width-ns W"

proc parse_options {arguments allowed required} {
    set options [dict create]
    if {[llength $arguments] % 2 != 0} {
        error "every option needs a value"
    }
    foreach {name value} $arguments {
        if {$name ni $allowed} {
            error "unknown option $name"
        }
        ::measure::check_number $value "$name"
        dict set options [string range $name 2 end] $value
    }
    foreach name $required {
        if {![dict exists $options [string range $name 2 end]]} {
            error "option $name is missing"
        }
    }
    return $options
}

proc samples_from {file vddd from_ns} {
    set data [::measure::read_wrdata $file]
    set samples {}
    foreach sample [::measure::dout_samples $data $vddd] {
        if {[lindex $sample 0] >= $from_ns * 1e-9} {
            lappend samples $sample
        }
    }
    return $samples
}

proc print_figures {figures} {
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

proc check_count {count} {
    if {![string is integer -strict $count] || $count < 8} {
        error "--count must be an integer of at least 8, not $count"
    }
}

# the first count samples from the cut on
proc first_samples {file options} {
    set count [dict get $options count]
    set samples [samples_from $file [dict get $options vddd] [dict get $options from-ns]]
    if {[llength $samples] < $count} {
        error "only [llength $samples] samples in $file from [dict get $options from-ns] ns on, $count are needed"
    }
    return [lrange $samples 0 $count-1]
}

proc wake {files arguments} {
    set options [parse_options $arguments {--vddd --from-ns --frequency-hz --count} {--vddd --from-ns --frequency-hz --count}]
    if {[llength $files] != 1} {
        error "wake takes one record, not [llength $files]"
    }
    check_count [dict get $options count]

    set times {}
    set codes {}
    foreach sample [first_samples [lindex $files 0] $options] {
        lappend times [lindex $sample 0]
        lappend codes [lindex $sample 1]
    }
    set fit [::measure::sine_fit_at $times $codes [dict get $options frequency-hz]]
    print_figures [list \
        error_lsb [format %.3f [dict get $fit max_error]] \
        sinad_db [format %.2f [dict get $fit sinad_db]] \
        samples [llength $codes]]
}

# several records are joined in the order given, and their strobe times must
# agree sample by sample with those of the first
proc convert {files arguments} {
    set options [parse_options $arguments {--vddd --from-ns --count --cycles --max-skew-ps} {--vddd --from-ns --count}]
    check_count [dict get $options count]

    set codes {}
    set skew 0.0
    foreach file $files {
        set times {}
        foreach sample [first_samples $file $options] {
            lappend times [lindex $sample 0]
            lappend codes [lindex $sample 1]
        }
        if {![info exists reference]} {
            set reference $times
        }
        foreach time $times first $reference {
            set skew [expr {max($skew, abs($time - $first) * 1e12)}]
        }
    }
    if {[dict exists $options max-skew-ps] && $skew > [dict get $options max-skew-ps]} {
        error "strobe times of the records differ by up to [format %.1f $skew] ps,\
            more than [dict get $options max-skew-ps] ps"
    }

    set signal {}
    if {[dict exists $options cycles]} {
        set signal [dict get $options cycles]
    }
    set spectrum [::measure::spectral_figures $codes $signal]
    set figures [list \
        sndr_db [format %.2f [dict get $spectrum sndr_db]] \
        sfdr_db [format %.2f [dict get $spectrum sfdr_db]] \
        hd3_db [format %.2f [dict get $spectrum hd3_db]] \
        samples [llength $codes]]
    if {[llength $files] > 1} {
        lappend figures strobe_skew_ps [format %.2f $skew]
    }
    print_figures $figures
}

proc pulses {files arguments} {
    set options [parse_options $arguments {--vddd --width-ns} {--vddd --width-ns}]
    if {[llength $files] != 1} {
        error "pulses takes one record, not [llength $files]"
    }
    set file [lindex $files 0]
    set vddd [dict get $options vddd]
    ::measure::check_vddd $vddd
    set data [::measure::read_wrdata $file]
    set names [lrange [dict keys $data] 1 end]
    if {[llength $names] == 0} {
        error "record $file has no lines besides its time column"
    }
    set times [::measure::column $data [lindex [dict keys $data] 0]]
    set total 0
    set figures {}
    foreach name $names {
        set count [::measure::short_pulses $times [::measure::column $data $name] \
            [expr {$vddd / 2.0}] [expr {[dict get $options width-ns] * 1e-9}]]
        incr total $count
        regsub -all {[^a-z0-9_]} [string map {v( {} ) {}} $name] _ label
        lappend figures short_$label $count
    }
    print_figures [linsert $figures 0 short_pulses $total lines [llength $names]]
}

if {[catch {
    set command [lindex $argv 0]
    set files {}
    foreach argument [lrange $argv 1 end] {
        if {[string match --* $argument]} {
            break
        }
        lappend files $argument
    }
    if {$command ni {wake convert pulses} || [llength $files] == 0} {
        error $usage
    }
    $command $files [lrange $argv [llength $files]+1 end]
} message]} {
    puts stderr "figures: [lindex [split $message \n] 0]"
    exit 1
}
