package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl icarus.tcl]
source [file join $root benches residue.tcl]
source [file join $root benches blocks.tcl]

# the benches source their helpers from the project root
set previous [pwd]
cd $root
source [file join $root benches model.tcl]
cd $previous

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model-test-[pid]]
set model [file join $root rtl thalix_model.sv]

proc close_to {expected actual tolerance} {
    expr {abs($actual - $expected) <= $tolerance}
}

proc codes {path} {
    set channel [open $path r]
    set codes [split [string trim [read $channel]] \n]
    close $channel
    return $codes
}

proc timing_run {params folder} {
    global model cases
    ::icarus::run [list $model [file join $cases model_timing_tb.sv]] $folder +params=$params failures
}

# known answers of the model

test model-1.1 {ideal parameters give the sndr of an ideal 10-bit quantizer at -1 dBFS} {
    set folder [file join $scratch ideal]
    set log [::icarus::run [list $model [file join $root rtl thalix_cal.sv] [file join $root benches model_tb.sv]] $folder \
        [list +params=[file join $cases model_ideal.params] +seed=1 +records=[file join $folder ideal]] {cal_code gain_nominal}]
    set results [list [::icarus::figure $log gain_nominal]]
    foreach {name bin} {2m 819 9m7 3973} {
        set sndr [dict get [::measure::spectral_figures [codes [file join $folder ideal_$name.txt]] $bin] sndr_db]
        lappend results [close_to 60.96 $sndr 0.3]
    }
    set results
} {4.000000 1 1}

test model-1.2 {strobe times, forced codes back two strobes later, held frames, wake-up and power-down} {
    ::icarus::figure [timing_run [file join $cases model_ideal.params] [file join $scratch timing]] failures
} 0

# parameter files

test model-2.1 {a missing parameter fails} -body {
    timing_run [file join $cases model_missing.params] [file join $scratch missing]
} -returnCodes error -match glob -result {*parameter mdac_settle is missing*}

test model-2.2 {a value followed by more text fails} -body {
    timing_run [file join $cases model_garbled.params] [file join $scratch garbled]
} -returnCodes error -match glob -result {*garbled line "mdac_gain 5 V*}

test model-2.3 {an unknown name fails} -body {
    timing_run [file join $cases model_unknown.params] [file join $scratch unknown]
} -returnCodes error -match glob -result {*unknown parameter mdac_cubik*}

test model-2.4 {an unreadable file fails} -body {
    timing_run [file join $cases no_such.params] [file join $scratch unreadable]
} -returnCodes error -match glob -result {*cannot read parameter file*}

# parameter arithmetic

test model-3.1 {k over one sar1 step} {
    format %.6f [blocks::attenuation -0.0156 0.0144]
} 0.800000

test model-3.2 {k outside 0..1 fails} -body {
    blocks::attenuation 0.02 -0.02
} -returnCodes error -match glob -result {top-plate attenuation -1.0666* lies outside 0..1}

test model-3.3 {1/k steps of the calibration bits} {
    set bits {}
    foreach step {0.01 0.02 0.04 0.08 0.16} {
        lappend bits [expr {1.0 / (1.25 + $step)}]
    }
    lmap step [blocks::inverse_steps 0.8 $bits] {format %.6f $step}
} {0.010000 0.020000 0.040000 0.080000 0.160000}

test model-3.4 {third-order term of a known cubic with offset and square terms} {
    set inputs {-0.047 -0.016 0.015 0.046}
    set outputs [lmap x $inputs {expr {0.002 + 5.0 * $x - 0.3 * $x ** 2 - 20.0 * $x ** 3}}]
    format %.6f [blocks::cubic_term $inputs $outputs]
} -4.000000

test model-3.5 {static gain, linear} {
    format %.6f [blocks::static_gain 0.8 0.0 0.0 1.0 0.15]
} 5.000000

test model-3.6 {static gain with the cubic, the input zero and settling} {
    set shape {}
    foreach level {-0.01875 0.01875} {
        set y [expr {0.8 * $level - 0.001}]
        lappend shape [expr {$y - 4.0 * $y ** 3}]
    }
    set change [expr {5.0 * 0.99 * ([lindex $shape 1] - [lindex $shape 0])}]
    format %.6f [blocks::static_gain 0.8 0.001 -4.0 0.99 $change]
} 5.000000

test model-3.7 {sar2 steps from the plates read around each change} {
    set plates {{0.70 0.70} {0.625 0.775} {0.6625 0.7375} {0.68 0.72} {0.69 0.71} {0.695 0.705} {0.6997 0.705}}
    lmap {name value} [blocks::sar2_steps $plates] {format %s=%.4f $name $value}
} {p5=-0.0750 n5=0.0750 p4=0.0375 n4=-0.0375 p3=0.0175 n3=-0.0175 p2=0.0100 n2=-0.0100 p1=0.0050 n1=-0.0050 p0=0.0047 n0=0.0000}

test model-3.8 {units and unit areas on the p top plate} {
    dict map {net areas} [blocks::capacitors [file join $cases model_caps.spice] dac topp] {
        list [llength $areas] [lindex $areas 0]
    }
} {bp0 {1 4.0} bp1 {2 4.0}}

test model-3.9 {unit sigma from the kit's area coefficient} {
    format %.6f [blocks::unit_sigma [file join $cases model_mismatch.lib] 25.0]
} 0.002000

# worst search error, both orders

test model-4.1 {largest search error, larger one first} {
    format %.3f [blocks::search_error {3.9 4.02} 4.0]
} 2.500

test model-4.2 {largest search error, larger one last} {
    format %.3f [blocks::search_error {4.02 3.9} 4.0]
} 2.500

test model-4.3 {largest search error, gain high and last} {
    format %.3f [blocks::search_error {3.98 4.12} 4.0]
} 3.000

test model-4.4 {largest search error, gain high and first} {
    format %.3f [blocks::search_error {4.12 3.98} 4.0]
} 3.000

# log readings

test model-5.1 {readings by index, in any order} {
    blocks::readings "top 1 0.2\nnoise\ntop 0 0.1\n" top 2
} {0.1 0.2}

test model-5.2 {a missing reading fails} -body {
    blocks::readings "top 0 0.1\n" top 2
} -returnCodes error -result {no top 1 in the log}

test model-5.3 {a reading that is not a number fails} -body {
    blocks::readings "top 0 nan\ntop 1 0.2\n" top 2
} -returnCodes error -result {top 0 is not a number: "nan"}

# calibration codes near the searched one

test model-6.1 {codes within four of the searched one, clipped at both ends} {
    list [model::code_span 14 4] [model::code_span 2 4] [model::code_span 29 4]
} {{10 11 12 13 14 15 16 17 18} {0 1 2 3 4 5 6} {25 26 27 28 29 30 31}}

test model-6.2 {a span that is not a whole number of codes fails} -body {
    model::code_span 14 four
} -returnCodes error -result {code span must be a whole number of codes from 1 up, not "four"}

test model-6.3 {a span of no codes fails} -body {
    model::code_span 14 0
} -returnCodes error -result {code span must be a whole number of codes from 1 up, not "0"}

test model-6.4 {best code above the searched one and its loss} {
    lassign [model::best_code {2 56.94 3 57.40 4 56.17 5 58.27 6 57.80} 4] best sndr loss
    list $best $sndr [format %.2f $loss]
} {5 58.27 2.10}

test model-6.5 {the searched code is best on a tie, with no loss} {
    model::best_code {13 57.47 14 57.47 15 57.10} 14
} {14 57.47 0.0}

test model-6.6 {an sndr that is not a number fails} -body {
    model::best_code {13 57.47 14 nan 15 57.10} 14
} -returnCodes error -result {sndr at code 14 is not a number: "nan"}

test model-6.7 {no sndr at the searched code fails} -body {
    model::best_code {13 57.47 15 57.10} 14
} -returnCodes error -result {no sndr at the searched code 14}

test model-6.8 {a held code record with a line that is not a code fails} -body {
    set folder [file join $scratch garbled_span]
    file mkdir $folder
    set channel [open [file join $folder span_2m_code7.txt] w]
    puts $channel [join [lrepeat 8191 512] \n]
    puts $channel 51x
    close $channel
    model::span_sndrs [file join $folder span] 8 1 60.0
} -returnCodes error -match glob -result {*span_2m_code7.txt holds a line that is not a code: "51x"}

test model-6.9 {a missing held code record fails} -body {
    model::span_sndrs [file join $scratch no_span span] 8 1 60.0
} -returnCodes error -match glob -result {cannot read record *span_2m_code7.txt}

test model-6.10 {held codes on either side of the searched one give a lower sndr than it in an ideal model} {
    set folder [file join $scratch span]
    set log [::icarus::run [list $model [file join $root rtl thalix_cal.sv] [file join $root benches model_tb.sv]] $folder \
        [list +params=[file join $cases model_span.params] +seed=1 +records=[file join $folder span] +span=1] {cal_code}]
    set code [::icarus::figure $log cal_code]
    set searched [dict get [::measure::spectral_figures [codes [file join $folder span_2m.txt]] 819] sndr_db]
    set sndrs [model::span_sndrs [file join $folder span] $code 1 $searched]
    list $code [dict keys $sndrs] [lindex [model::best_code $sndrs $code] 0] \
        [expr {[dict get $sndrs 7] < $searched - 0.1}] [expr {[dict get $sndrs 9] < $searched - 0.1}] \
        [llength [glob -directory $folder span_2m_code*.txt]]
} {8 {7 8 9} 8 1 1 2}

file delete -force $scratch
cleanupTests
