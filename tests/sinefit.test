package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set pi [expr {acos(-1.0)}]

# 24 samples at 20 MS/s from 420 ns, as in the wake record
set times [measure::uniform_times 24 20e6 420e-9]

proc sine {times amplitude frequency phase offset {quantised 0}} {
    set values {}
    foreach time $times {
        set value [expr {$offset + $amplitude * cos(2 * $::pi * $frequency * $time + $phase)}]
        if {$quantised} {
            set value [expr {round($value)}]
        }
        lappend values $value
    }
    return $values
}

proc add_errors {values errors} {
    foreach {index error} $errors {
        lset values $index [expr {[lindex $values $index] + $error}]
    }
    return $values
}

proc close_to {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc fit_matches {fit amplitude frequency phase offset tolerances} {
    lassign $tolerances amplitude_tolerance frequency_tolerance phase_tolerance offset_tolerance
    list \
        [close_to $amplitude [dict get $fit amplitude] $amplitude_tolerance] \
        [close_to $frequency [dict get $fit frequency] $frequency_tolerance] \
        [close_to $phase [dict get $fit phase] $phase_tolerance] \
        [close_to $offset [dict get $fit offset] $offset_tolerance]
}

# exact sines

test sine-1.1 {exact sine found without a start frequency} {
    set fit [measure::sine_fit $times [sine $times 456.3 1.0e6 -0.7 511.3]]
    fit_matches $fit 456.3 1.0e6 -0.7 511.3 {1e-6 1e-3 1e-9 1e-6}
} {1 1 1 1}

test sine-1.2 {phase keeps its sign} {
    set fit [measure::sine_fit $times [sine $times 456.3 1.0e6 0.7 511.3]]
    fit_matches $fit 456.3 1.0e6 0.7 511.3 {1e-6 1e-3 1e-9 1e-6}
} {1 1 1 1}

test sine-1.3 {exact sine from a start frequency 3% off} {
    set fit [measure::sine_fit $times [sine $times 300.0 1.1e6 2.5 480.0] 1.067e6]
    fit_matches $fit 300.0 1.1e6 2.5 480.0 {1e-6 1e-3 1e-9 1e-6}
} {1 1 1 1}

test sine-1.4 {sample indices and a rate} {
    set indices [measure::uniform_times 40 1.0]
    set fit [measure::sine_fit $indices [sine $indices 100.0 0.0371 -2.0 0.0]]
    fit_matches $fit 100.0 0.0371 -2.0 0.0 {1e-6 1e-9 1e-9 1e-6}
} {1 1 1 1}

# quantised sine

test sine-2.1 {quantised 10-bit sine at -1 dBFS} {
    set fit [measure::sine_fit $times [sine $times 456.3 1.0e6 -0.7 511.3 1]]
    concat [fit_matches $fit 456.3 1.0e6 -0.7 511.3 {0.3 500 0.002 0.2}] \
        [expr {[dict get $fit max_error] > 0.3 && [dict get $fit max_error] < 0.65}] \
        [expr {[dict get $fit sinad_db] > 59 && [dict get $fit sinad_db] < 63}]
} {1 1 1 1 1 1}

test sine-2.2 {residual rms is taken over N - 4 degrees of freedom} {
    set values [sine $times 300.0 1.0e6 -0.7 500.0]
    for {set i 0} {$i < 24} {incr i 2} {
        lset values $i [expr {[lindex $values $i] + 1.0}]
        lset values $i+1 [expr {[lindex $values $i+1] - 1.0}]
    }
    set fit [measure::sine_fit $times $values]
    list [close_to [expr {sqrt(24.0 / 20.0)}] [dict get $fit rms] 0.01] \
        [close_to [expr {20 * log10(300.0 / sqrt(2) / sqrt(24.0 / 20.0))}] [dict get $fit sinad_db] 0.1]
} {1 1}

# largest residual, picked from unequal errors in both orders

test sine-3.1 {positive error larger, placed first} {
    set fit [measure::sine_fit $times [add_errors [sine $times 456.3 1.0e6 -0.7 511.3] {5 3.0 15 -2.0}]]
    close_to 2.52 [dict get $fit max_error] 0.05
} 1

test sine-3.2 {negative error larger, placed first} {
    set fit [measure::sine_fit $times [add_errors [sine $times 456.3 1.0e6 -0.7 511.3] {5 -3.0 15 2.0}]]
    close_to 2.52 [dict get $fit max_error] 0.05
} 1

test sine-3.3 {negative error larger, placed last} {
    set fit [measure::sine_fit $times [add_errors [sine $times 456.3 1.0e6 -0.7 511.3] {5 2.0 15 -3.0}]]
    close_to 2.46 [dict get $fit max_error] 0.05
} 1

test sine-3.4 {positive error larger, placed last} {
    set fit [measure::sine_fit $times [add_errors [sine $times 456.3 1.0e6 -0.7 511.3] {5 -2.0 15 3.0}]]
    close_to 2.46 [dict get $fit max_error] 0.05
} 1

# bad input

test sine-4.1 {too few samples} -body {
    measure::sine_fit [lrange $times 0 6] [lrange [sine $times 456.3 1.0e6 -0.7 511.3] 0 6]
} -returnCodes error -result {sine fit needs at least 8 samples, got 7}

test sine-4.2 {times and values of different lengths} -body {
    measure::sine_fit $times [lrange [sine $times 456.3 1.0e6 -0.7 511.3] 0 end-1]
} -returnCodes error -match glob -result {sine fit needs as many times as values*}

test sine-4.3 {non-numeric value} -body {
    measure::sine_fit $times [lreplace [sine $times 456.3 1.0e6 -0.7 511.3] 3 3 x]
} -returnCodes error -result {sample value is not a number: "x"}

test sine-4.4 {record without a sine} -body {
    measure::sine_fit $times [lrepeat 24 512]
} -returnCodes error -result {record holds no sine}

test sine-4.5 {times out of order} -body {
    measure::sine_fit [lreverse $times] [sine $times 456.3 1.0e6 -0.7 511.3]
} -returnCodes error -match glob -result {time does not rise*}

# three-parameter fit at a known frequency, 16 samples as in the wake record

set wake_times [measure::uniform_times 16 20e6 483.8e-9]

# 2 cycles in 16 samples, so a pattern at half the sample rate is orthogonal
# to the fitted sine and its offset and stays whole in the residual
set coherent_times [measure::uniform_times 16 20e6]
set coherent_frequency 2.5e6

proc alternating {values size} {
    set i 0
    foreach value $values {
        lset values $i [expr {$value + ($i % 2 ? -$size : $size)}]
        incr i
    }
    return $values
}

test sine-5.1 {exact sine at its own frequency} {
    set fit [measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 -0.7 511.3] 1.01e6]
    concat [fit_matches $fit 456.3 1.01e6 -0.7 511.3 {1e-6 1e-3 1e-9 1e-6}] \
        [expr {[dict get $fit max_error] < 1e-6}] [dict exists $fit iterations]
} {1 1 1 1 1 0}

test sine-5.2 {phase keeps its sign} {
    set fit [measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 0.7 511.3] 1.01e6]
    fit_matches $fit 456.3 1.01e6 0.7 511.3 {1e-6 1e-3 1e-9 1e-6}
} {1 1 1 1}

test sine-5.3 {residual rms is taken over N - 3 degrees of freedom} {
    set values [alternating [sine $coherent_times 300.0 $coherent_frequency 1.2 500.0] 1.0]
    set fit [measure::sine_fit_at $coherent_times $values $coherent_frequency]
    list [close_to 300.0 [dict get $fit amplitude] 1e-9] \
        [close_to 500.0 [dict get $fit offset] 1e-9] \
        [close_to [expr {sqrt(16.0 / 13.0)}] [dict get $fit rms] 1e-9] \
        [close_to [expr {20 * log10(300.0 / sqrt(2) / sqrt(16.0 / 13.0))}] [dict get $fit sinad_db] 1e-9] \
        [close_to 1.0 [dict get $fit max_error] 1e-9]
} {1 1 1 1 1}

test sine-5.4 {a frequency 2% off leaves its error in the residual} {
    set values [sine $wake_times 456.3 1.01e6 -0.7 511.3]
    set right [measure::sine_fit_at $wake_times $values 1.01e6]
    set wrong [measure::sine_fit_at $wake_times $values 1.0302e6]
    list [expr {[dict get $right max_error] < 1e-6}] [expr {[dict get $wrong max_error] > 1.0}] \
        [expr {[dict get $wrong sinad_db] < 56}]
} {1 1 1}

test sine-5.5 {quantised 10-bit sine at -1 dBFS} {
    set fit [measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 -0.7 511.3 1] 1.01e6]
    concat [fit_matches $fit 456.3 1.01e6 -0.7 511.3 {0.3 0 0.002 0.2}] \
        [expr {[dict get $fit max_error] > 0.4 && [dict get $fit max_error] < 0.75}] \
        [expr {[dict get $fit sinad_db] > 59 && [dict get $fit sinad_db] < 64}]
} {1 1 1 1 1 1}

# two code errors of 3 and 2 LSB, 6 samples apart: each keeps 13/16 of its own
# error and takes 1/16 of the other's with the opposite sign, so the largest
# residual is 2.5625 whatever the signs and order

test sine-6.1 {positive error larger, placed first} {
    set fit [measure::sine_fit_at $coherent_times [add_errors [sine $coherent_times 300.0 $coherent_frequency 1.2 500.0] {5 3.0 11 -2.0}] $coherent_frequency]
    close_to 2.5625 [dict get $fit max_error] 1e-9
} 1

test sine-6.2 {negative error larger, placed first} {
    set fit [measure::sine_fit_at $coherent_times [add_errors [sine $coherent_times 300.0 $coherent_frequency 1.2 500.0] {5 -3.0 11 2.0}] $coherent_frequency]
    close_to 2.5625 [dict get $fit max_error] 1e-9
} 1

test sine-6.3 {negative error larger, placed last} {
    set fit [measure::sine_fit_at $coherent_times [add_errors [sine $coherent_times 300.0 $coherent_frequency 1.2 500.0] {5 2.0 11 -3.0}] $coherent_frequency]
    close_to 2.5625 [dict get $fit max_error] 1e-9
} 1

test sine-6.4 {positive error larger, placed last} {
    set fit [measure::sine_fit_at $coherent_times [add_errors [sine $coherent_times 300.0 $coherent_frequency 1.2 500.0] {5 -2.0 11 3.0}] $coherent_frequency]
    close_to 2.5625 [dict get $fit max_error] 1e-9
} 1

test sine-7.1 {no frequency given} -body {
    measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 -0.7 511.3]
} -returnCodes error -match glob -result {wrong # args*}

test sine-7.2 {no samples} -body {
    measure::sine_fit_at {} {} 1.01e6
} -returnCodes error -result {sine fit needs at least 8 samples, got 0}

test sine-7.3 {too few samples} -body {
    measure::sine_fit_at [lrange $wake_times 0 6] [lrange [sine $wake_times 456.3 1.01e6 -0.7 511.3] 0 6] 1.01e6
} -returnCodes error -result {sine fit needs at least 8 samples, got 7}

test sine-7.4 {times and values of different lengths} -body {
    measure::sine_fit_at $wake_times [lrange [sine $wake_times 456.3 1.01e6 -0.7 511.3] 0 end-1] 1.01e6
} -returnCodes error -match glob -result {sine fit needs as many times as values*}

test sine-7.5 {garbled value} -body {
    measure::sine_fit_at $wake_times [lreplace [sine $wake_times 456.3 1.01e6 -0.7 511.3] 3 3 5l2] 1.01e6
} -returnCodes error -result {sample value is not a number: "5l2"}

test sine-7.6 {garbled frequency} -body {
    measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 -0.7 511.3] 1.01MHz
} -returnCodes error -result {sine frequency is not a number: "1.01MHz"}

test sine-7.7 {frequency not a number} -body {
    measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 -0.7 511.3] nan
} -returnCodes error -result {sine frequency is not a number: "nan"}

test sine-7.8 {zero frequency} -body {
    measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 -0.7 511.3] 0
} -returnCodes error -result {sine frequency must be positive, not 0}

test sine-7.9 {negative frequency} -body {
    measure::sine_fit_at $wake_times [sine $wake_times 456.3 1.01e6 -0.7 511.3] -1.01e6
} -returnCodes error -result {sine frequency must be positive, not -1.01e6}

test sine-7.10 {times and values swapped} -body {
    measure::sine_fit_at [sine $wake_times 456.3 1.01e6 -0.7 511.3] $wake_times 1.01e6
} -returnCodes error -match glob -result {time does not rise*}

test sine-7.11 {record without a sine} -body {
    measure::sine_fit_at $wake_times [lrepeat 16 512] 1.01e6
} -returnCodes error -result {record holds no sine}

cleanupTests
