namespace eval ::measure {
    variable pi [expr {acos(-1.0)}]
}

# input checks

proc ::measure::check_number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what is not a number: \"$value\""
    }
    return $value
}

proc ::measure::check_numbers {values what} {
    foreach value $values {
        check_number $value $what
    }
    return $values
}

# ngspice wrdata records

proc ::measure::read_wrdata {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read record $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trimright [string map {\r {}} $text]] \n]

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        error "record $path is empty"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "record $path has no column names (write it with wr_vecnames set)"
        }
    }
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set name [string tolower [lindex $names $index]]
        if {[info exists position($name)]} {
            error "record $path names column $name twice (write it with wr_singlescale set)"
        }
        set position($name) $index
        set columns($index) {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "record $path line $number has [llength $fields] fields, expected $width"
        }
        for {set index 0} {$index < $width} {incr index} {
            set field [lindex $fields $index]
            check_number $field "record $path line $number field [expr {$index + 1}]"
            lappend columns($index) [expr {double($field)}]
        }
    }
    if {$number < 3} {
        error "record $path holds [expr {$number - 1}] data lines, at least 2 are needed"
    }

    set data [dict create]
    for {set index 0} {$index < $width} {incr index} {
        dict set data [string tolower [lindex $names $index]] $columns($index)
    }
    return $data
}

proc ::measure::column {data name} {
    set key [string tolower $name]
    if {![dict exists $data $key]} {
        error "record has no column $name (it has [join [dict keys $data] { }])"
    }
    return [dict get $data $key]
}

# crossings and interpolation

proc ::measure::check_times {times} {
    set previous {}
    foreach time $times {
        if {$previous ne {} && $time <= $previous} {
            error "time does not rise at $time s"
        }
        set previous $time
    }
}

proc ::measure::rising_crossings {times values level} {
    return [crossings $times $values $level rise]
}

proc ::measure::crossings {times values level {direction both}} {
    set found {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $values $i-1]
        set after [lindex $values $i]
        if {($before < $level) == ($after < $level)} {
            continue
        }
        if {$direction eq "rise" && $after < $level} {
            continue
        }
        if {$direction eq "fall" && $after >= $level} {
            continue
        }
        set start [lindex $times $i-1]
        set stop [lindex $times $i]
        lappend found [expr {$start + ($level - $before) * ($stop - $start) / ($after - $before)}]
    }
    return $found
}

# pulses of either level narrower than width, counted between adjacent
# crossings, so a level that starts or ends the record is never counted
proc ::measure::short_pulses {times values level width} {
    check_times $times
    check_numbers $values "line value"
    check_number $width "pulse width"
    if {$width <= 0} {
        error "pulse width must be positive, not $width"
    }
    set count 0
    set previous {}
    foreach crossing [crossings $times $values $level] {
        if {$previous ne {} && $crossing - $previous < $width} {
            incr count
        }
        set previous $crossing
    }
    return $count
}

proc ::measure::segment {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "time $time s lies outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ::measure::value_at {times values index time} {
    set start [lindex $times $index]
    set stop [lindex $times $index+1]
    set before [lindex $values $index]
    set after [lindex $values $index+1]
    return [expr {$before + ($after - $before) * ($time - $start) / ($stop - $start)}]
}

# output codes

proc ::measure::check_level {value name} {
    check_number $value $name
    if {$value <= 0} {
        error "$name must be positive, not $value"
    }
}

proc ::measure::check_vddd {vddd} {
    check_level $vddd "VDDD"
}

proc ::measure::strobe_times {data vddd} {
    check_vddd $vddd
    set times [column $data time]
    check_times $times
    set edges [rising_crossings $times [column $data v(stb)] [expr {$vddd / 2.0}]]
    if {[llength $edges] == 0} {
        error "v(stb) never rises through [expr {$vddd / 2.0}] V"
    }
    return $edges
}

proc ::measure::sample_codes {data vddd} {
    set edges [strobe_times $data $vddd]
    set threshold [expr {$vddd / 2.0}]
    set times [column $data time]
    set bits {}
    foreach {word width} {d1 5 d2 6} {
        for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
            lappend bits $word [column $data v(${word}_$bit)]
        }
    }

    set samples {}
    foreach edge $edges {
        set index [segment $times $edge]
        set code(d1) 0
        set code(d2) 0
        foreach {word values} $bits {
            set level [value_at $times $values $index $edge]
            set code($word) [expr {2 * $code($word) + ($level > $threshold)}]
        }
        lappend samples [list $edge $code(d1) $code(d2)]
    }
    return $samples
}

proc ::measure::dout {d1 d2} {
    if {![string is integer -strict $d1] || $d1 < 0 || $d1 > 31} {
        error "D1 must be an integer from 0 to 31, not \"$d1\""
    }
    if {![string is integer -strict $d2] || $d2 < 0 || $d2 > 63} {
        error "D2 must be an integer from 0 to 63, not \"$d2\""
    }
    return [expr {min(1023, max(0, 32 * $d1 + $d2 - 16))}]
}

proc ::measure::dout_samples {data vddd} {
    set samples {}
    foreach sample [sample_codes $data $vddd] {
        lassign $sample time d1 d2
        lappend samples [list $time [dout $d1 $d2]]
    }
    return $samples
}

# worst of a set

# forced conversions: the code set in frame f returns as D1 at the strobe of
# frame f + 2; samples are {time D1 D2} and first is the strobe of frame 0
proc ::measure::forced_mismatches {samples codes first frame} {
    check_number $first "first strobe"
    check_number $frame "frame period"
    set checked 0
    set wrong 0
    foreach sample $samples {
        lassign $sample time d1
        set index [expr {int(round(($time - $first) / $frame))}]
        if {abs($time - $first - $index * $frame) > 0.1 * $frame} {
            error "strobe at $time s is off the frame grid"
        }
        set source [expr {$index - 2}]
        if {$source < 0 || $source >= [llength $codes]} {
            continue
        }
        incr checked
        if {$d1 != [lindex $codes $source]} {
            incr wrong
        }
    }
    if {$checked == 0} {
        error "no strobe falls where a forced code can return"
    }
    return [list $checked $wrong]
}

proc ::measure::largest {values} {
    if {[llength $values] == 0} {
        error "no values to pick the largest from"
    }
    check_numbers $values "value"
    return [tcl::mathfunc::max {*}$values]
}

proc ::measure::smallest {values} {
    if {[llength $values] == 0} {
        error "no values to pick the smallest from"
    }
    check_numbers $values "value"
    return [tcl::mathfunc::min {*}$values]
}

proc ::measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to pick the largest magnitude from"
    }
    check_numbers $values "value"
    set magnitudes {}
    foreach value $values {
        lappend magnitudes [expr {abs($value)}]
    }
    return [tcl::mathfunc::max {*}$magnitudes]
}

# linear least squares

proc ::measure::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach element $row {
            set scale [expr {max($scale, abs($element))}]
        }
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $scale} {
            error "singular least-squares system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set diagonal [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }

    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# columns are scaled to unit norm before the normal equations are formed, so the
# frequency column of the four-parameter fit does not swamp the others.
proc ::measure::least_squares {rows targets} {
    set width [llength [lindex $rows 0]]
    set norms [lrepeat $width 0.0]
    foreach row $rows {
        for {set j 0} {$j < $width} {incr j} {
            lset norms $j [expr {[lindex $norms $j] + [lindex $row $j] ** 2}]
        }
    }
    for {set j 0} {$j < $width} {incr j} {
        set norm [expr {sqrt([lindex $norms $j])}]
        if {$norm == 0} {
            error "singular least-squares system"
        }
        lset norms $j $norm
    }

    set matrix [lrepeat $width [lrepeat $width 0.0]]
    set vector [lrepeat $width 0.0]
    foreach row $rows target $targets {
        set scaled {}
        foreach element $row norm $norms {
            lappend scaled [expr {$element / $norm}]
        }
        for {set i 0} {$i < $width} {incr i} {
            set left [lindex $scaled $i]
            lset vector $i [expr {[lindex $vector $i] + $left * $target}]
            for {set j $i} {$j < $width} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $left * [lindex $scaled $j]}]
            }
        }
    }
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset matrix $i $j [lindex $matrix $j $i]
        }
    }

    set solution {}
    foreach value [solve $matrix $vector] norm $norms {
        lappend solution [expr {$value / $norm}]
    }
    return $solution
}

# sine fit

proc ::measure::uniform_times {count rate {start 0.0}} {
    check_number $rate "sample rate"
    if {$rate <= 0} {
        error "sample rate must be positive, not $rate"
    }
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$start + $i / double($rate)}]
    }
    return $times
}

proc ::measure::fit3 {taus values omega} {
    set rows {}
    foreach tau $taus {
        lappend rows [list [expr {cos($omega * $tau)}] [expr {sin($omega * $tau)}] 1.0]
    }
    lassign [least_squares $rows $values] a b c
    set sum 0.0
    foreach tau $taus value $values {
        set sum [expr {$sum + ($value - $a * cos($omega * $tau) - $b * sin($omega * $tau) - $c) ** 2}]
    }
    return [list $a $b $c $sum]
}

# the start frequency comes from a grid of three-parameter fits, 0.1 cycle per
# record apart, because short wake records hold little more than one cycle and a
# DFT bin is too coarse for the four-parameter iteration to converge from.
proc ::measure::start_omega {taus values} {
    variable pi
    set count [llength $taus]
    set best {}
    for {set tenths 3} {$tenths <= 5 * ($count - 1)} {incr tenths} {
        set omega [expr {2 * $pi * $tenths / 10.0}]
        if {[catch {fit3 $taus $values $omega} fit]} {
            continue
        }
        set sum [lindex $fit 3]
        if {$best eq {} || $sum < $lowest} {
            set best $omega
            set lowest $sum
        }
    }
    if {$best eq {}} {
        error "no start frequency found for the sine fit"
    }
    return $best
}

# times are centred and scaled to the record's span, so the fit's columns stay
# well conditioned for records a few hundred nanoseconds long
proc ::measure::fit_record {times values} {
    set count [llength $values]
    if {[llength $times] != $count} {
        error "sine fit needs as many times as values ([llength $times] and $count)"
    }
    if {$count < 8} {
        error "sine fit needs at least 8 samples, got $count"
    }
    check_numbers $times "sample time"
    check_numbers $values "sample value"
    check_times $times

    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set centre [expr {([tcl::mathop::+ {*}$times]) / $count}]
    set taus {}
    foreach time $times {
        lappend taus [expr {($time - $centre) / $span}]
    }
    return [list $taus $centre $span]
}

proc ::measure::check_frequency {frequency what} {
    check_number $frequency $what
    if {$frequency <= 0} {
        error "$what must be positive, not $frequency"
    }
}

# the residual rms is taken over the degrees of freedom that the fit leaves
proc ::measure::sine_result {taus values omega centre span coefficients freedom} {
    variable pi
    lassign $coefficients a b c
    set amplitude [expr {hypot($a, $b)}]
    set frequency [expr {$omega / (2 * $pi * $span)}]
    set phase [expr {atan2(-$b, $a) - 2 * $pi * $frequency * $centre}]
    set phase [expr {atan2(sin($phase), cos($phase))}]
    set residuals {}
    set sum 0.0
    foreach tau $taus value $values {
        set residual [expr {$value - $a * cos($omega * $tau) - $b * sin($omega * $tau) - $c}]
        lappend residuals $residual
        set sum [expr {$sum + $residual ** 2}]
    }
    set rms [expr {sqrt($sum / $freedom)}]
    if {$amplitude <= 1e-9 * [largest_magnitude $values]} {
        error "record holds no sine"
    }
    if {$rms == 0} {
        error "sine fit left no residual, SINAD is undefined"
    }
    return [dict create \
        amplitude $amplitude \
        frequency $frequency \
        phase $phase \
        offset $c \
        rms $rms \
        sinad_db [expr {20 * log10($amplitude / sqrt(2) / $rms)}] \
        max_error [largest_magnitude $residuals]]
}

# three-parameter fit at a known frequency (IEEE Std 1241)
proc ::measure::sine_fit_at {times values frequency} {
    variable pi
    lassign [fit_record $times $values] taus centre span
    check_frequency $frequency "sine frequency"
    set omega [expr {2 * $pi * $frequency * $span}]
    set fit [fit3 $taus $values $omega]
    return [sine_result $taus $values $omega $centre $span [lrange $fit 0 2] [expr {[llength $values] - 3}]]
}

# four-parameter fit, the frequency found from the record
proc ::measure::sine_fit {times values {frequency {}}} {
    variable pi
    lassign [fit_record $times $values] taus centre span

    if {$frequency eq {}} {
        set omega [start_omega $taus $values]
    } else {
        check_frequency $frequency "start frequency"
        set omega [expr {2 * $pi * $frequency * $span}]
    }
    lassign [fit3 $taus $values $omega] a b c sum

    # four-parameter iteration
    set converged 0
    for {set iteration 1} {$iteration <= 50} {incr iteration} {
        set rows {}
        foreach tau $taus {
            set cosine [expr {cos($omega * $tau)}]
            set sine [expr {sin($omega * $tau)}]
            lappend rows [list $cosine $sine 1.0 [expr {$tau * ($b * $cosine - $a * $sine)}]]
        }
        set step [lindex [least_squares $rows $values] 3]
        if {abs($step) <= 1e-10 * $omega} {
            set converged 1
            break
        }

        set accepted 0
        for {set halving 0} {$halving < 20} {incr halving} {
            set trial [expr {$omega + $step}]
            if {$trial > 0} {
                set fit [fit3 $taus $values $trial]
                if {[lindex $fit 3] <= $sum} {
                    set omega $trial
                    lassign $fit a b c sum
                    set accepted 1
                    break
                }
            }
            set step [expr {$step / 2.0}]
        }
        if {!$accepted} {
            # no step lowers the residual any more
            set converged 1
            break
        }
    }
    if {!$converged} {
        error "sine fit did not converge in 50 iterations"
    }

    set result [sine_result $taus $values $omega $centre $span [list $a $b $c] [expr {[llength $values] - 4}]]
    dict set result iterations $iteration
    return $result
}

# spectrum

proc ::measure::dft {values} {
    variable pi
    set count [llength $values]
    set cosines {}
    set sines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend cosines [expr {cos(2 * $pi * $i / $count)}]
        lappend sines [expr {-sin(2 * $pi * $i / $count)}]
    }
    set real {}
    set imaginary {}
    for {set k 0} {$k < $count} {incr k} {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $values {
            set index [expr {($k * $n) % $count}]
            set re [expr {$re + $value * [lindex $cosines $index]}]
            set im [expr {$im + $value * [lindex $sines $index]}]
            incr n
        }
        lappend real $re
        lappend imaginary $im
    }
    return [list $real $imaginary]
}

proc ::measure::fft {values} {
    variable pi
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {(1 << $bits) != $count} {
        error "FFT length must be a power of two, not $count"
    }

    # bit-reversed order
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($i >> $b) & 1)}]
        }
        lset real $reversed [expr {double([lindex $values $i])}]
    }

    # butterflies
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos(2 * $pi * $k / $size)}]
            set wi [expr {-sin(2 * $pi * $k / $size)}]
            for {set i $k} {$i < $count} {incr i $size} {
                set j [expr {$i + $half}]
                set xr [lindex $real $j]
                set xi [lindex $imaginary $j]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imaginary $i]
                lset real $j [expr {$ur - $tr}]
                lset imaginary $j [expr {$ui - $ti}]
                lset real $i [expr {$ur + $tr}]
                lset imaginary $i [expr {$ui + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# bin power from 0 to N/2, scaled so that a sine of amplitude A reads A*A/2
proc ::measure::spectrum {values} {
    set count [llength $values]
    if {$count < 8} {
        error "spectrum needs at least 8 samples, got $count"
    }
    check_numbers $values "sample value"
    if {($count & ($count - 1)) == 0} {
        lassign [fft $values] real imaginary
    } else {
        lassign [dft $values] real imaginary
    }
    set power {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set squared [expr {([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) / double($count) ** 2}]
        if {$k > 0 && 2 * $k != $count} {
            set squared [expr {2 * $squared}]
        }
        lappend power $squared
    }
    return $power
}

proc ::measure::harmonic_bin {order signal count} {
    set bin [expr {($order * $signal) % $count}]
    if {2 * $bin > $count} {
        set bin [expr {$count - $bin}]
    }
    if {$bin == 0 || $bin == $signal} {
        error "harmonic $order of bin $signal folds onto bin $bin in $count samples"
    }
    return $bin
}

proc ::measure::spectral_figures {values {signal {}}} {
    set power [spectrum $values]
    set count [llength $values]
    set last [expr {[llength $power] - 1}]

    # signal bin
    set largest 1
    for {set k 2} {$k <= $last} {incr k} {
        if {[lindex $power $k] > [lindex $power $largest]} {
            set largest $k
        }
    }
    if {$signal eq {}} {
        set signal $largest
    } elseif {![string is integer -strict $signal] || $signal < 1 || $signal > $last} {
        error "signal bin must be an integer from 1 to $last, not \"$signal\""
    } elseif {[lindex $power $largest] > [lindex $power $signal]} {
        error "signal bin $signal is not the largest, bin $largest is"
    }
    set carrier [lindex $power $signal]

    # noise, distortion and spurs
    set rest 0.0
    set spur 0.0
    for {set k 1} {$k <= $last} {incr k} {
        if {$k != $signal} {
            set rest [expr {$rest + [lindex $power $k]}]
            set spur [expr {max($spur, [lindex $power $k])}]
        }
    }
    if {$rest == 0} {
        error "record holds no noise or distortion, SNDR is undefined"
    }

    # harmonic power is floored at -300 dBc so that an exact synthetic tone
    # gives a figure instead of a domain error in log10.
    set result [dict create samples $count signal_bin $signal \
        sndr_db [expr {10 * log10($carrier / $rest)}] \
        sfdr_db [expr {10 * log10($carrier / $spur)}]]
    foreach order {2 3} {
        set bin [harmonic_bin $order $signal $count]
        set ratio [expr {max([lindex $power $bin] / $carrier, 1e-30)}]
        dict set result hd${order}_db [expr {10 * log10($ratio)}]
    }
    return $result
}

# comparator decision audit: at every rising clock edge from start on, the
# input is read lead seconds before the edge and the output at the end of the
# evaluation (the next falling edge); a decision is wrong when the input
# exceeds the resolution and the output is on the other side or between the
# rails. columns names {inp inn clock out ?zero?}; levels {clock_high out_high}.
# an edge while the optional zero line is high is a dummy decision taken with
# the comparator's inputs off the plates, and is counted but not judged
proc ::measure::decision_audit {data columns levels lead resolution {start {}}} {
    if {[llength $columns] ni {4 5}} {
        error "audit columns are {inp inn clock out ?zero?}, not \"$columns\""
    }
    lassign $columns inp_name inn_name clock_name out_name zero_name
    lassign $levels clock_high out_high
    check_number $lead "audit lead"
    check_number $resolution "comparator resolution"
    check_level $clock_high "clock level"
    check_level $out_high "output level"
    if {$lead < 0 || $resolution < 0} {
        error "audit lead and resolution must not be negative"
    }

    set times [column $data time]
    check_times $times
    set inp [column $data $inp_name]
    set inn [column $data $inn_name]
    set clock [column $data $clock_name]
    set out [column $data $out_name]
    set zero {}
    if {$zero_name ne {}} {
        set zero [column $data $zero_name]
    }
    foreach values [list $inp $inn $clock $out $zero] name [list {*}$columns {}] {
        if {$name ne {}} {
            check_numbers $values $name
        }
    }

    set rises [crossings $times $clock [expr {$clock_high / 2.0}] rise]
    set falls [crossings $times $clock [expr {$clock_high / 2.0}] fall]

    set decisions 0
    set skipped 0
    set dummies 0
    set wrong {}
    if {$start eq {}} {
        set start [lindex $times 0]
    }
    check_number $start "audit start"
    foreach rise $rises {
        set read [expr {$rise - $lead}]
        if {$read < $start || $read < [lindex $times 0]} {
            incr skipped
            continue
        }
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq {}} {
            break
        }
        if {$zero ne {}} {
            set index [segment $times $rise]
            if {[value_at $times $zero $index $rise] > $clock_high / 2.0} {
                incr dummies
                continue
            }
        }
        set index [segment $times $read]
        set input [expr {[value_at $times $inp $index $read] - [value_at $times $inn $index $read]}]
        set index [segment $times $fall]
        set level [expr {[value_at $times $out $index $fall] / $out_high}]
        incr decisions
        if {abs($input) <= $resolution} {
            continue
        }
        if {$level > 0.3 && $level < 0.7} {
            lappend wrong [list $rise $input undecided]
        } elseif {($level >= 0.7) != ($input > 0)} {
            lappend wrong [list $rise $input inverted]
        }
    }
    if {$decisions == 0} {
        error "no complete clock cycle of $clock_name in the record"
    }
    return [dict create decisions $decisions wrong $wrong skipped $skipped dummies $dummies]
}
