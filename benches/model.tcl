set here [file dirname [file normalize [info script]]]
source [file join $here whole.tcl]
source [file join $here offset.tcl]
source [file join $here noise.tcl]
source [file join $here blocks.tcl]
source [file join [file dirname $here] tcl icarus.tcl]

namespace eval ::model {
    variable calibration_codes {0 1 2 4 8 16}
    variable sar1_units {bp0 1 bp1 1 bp2 2 bp3 4 bp4 8 bp5 16}
    variable records {2m 819 9m7 3973}
    variable sweep_steps 8
}

proc ::model::read_codes {path} {
    if {![file readable $path]} {
        error "cannot read record $path"
    }
    set channel [open $path r]
    set codes [split [string trim [read $channel]] \n]
    close $channel
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "$path holds a line that is not a code: \"$code\""
        }
    }
    if {[llength $codes] != 8192} {
        error "$path holds [llength $codes] codes, not 8192"
    }
    return $codes
}

proc ::model::attenuation {parameters code} {
    set inverse [expr {1.0 / [dict get $parameters k_cal0]}]
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            set inverse [expr {$inverse + [dict get $parameters inv_k_bit$bit]}]
        }
    }
    return [expr {1.0 / $inverse}]
}

# which cells of the netlist are extractions
proc ::model::views {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set extracted [lsort [regexp -all -inline -line {^\* \S+(?=, extracted)} $text]]
    if {[llength $extracted] == 0} {
        return "schematics"
    }
    return "extracted [join [lmap line $extracted {string range $line 2 end}] {, }], other blocks schematic"
}

# relative sigma of one sar1 unit, after checking that the array is the
# model's 16 8 4 2 1 1 of equal units
proc ::model::sar1_sigma {netlist} {
    variable sar1_units
    set found [::blocks::capacitors $netlist sar1_dac topp]
    set areas {}
    dict for {net count} $sar1_units {
        if {![dict exists $found $net] || [llength [dict get $found $net]] != $count} {
            error "sar1_dac does not hold $count units on $net"
        }
        lappend areas {*}[dict get $found $net]
    }
    if {[llength [lsort -unique -real $areas]] != 1} {
        error "sar1_dac units differ in area: [lsort -unique -real $areas]"
    }
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models capacitors_mod_mismatch.lib]
    return [::blocks::unit_sigma $library [lindex $areas 0]]
}

# calibration codes within span of the searched one
proc ::model::code_span {code span} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "searched code is not a calibration code: \"$code\""
    }
    if {![string is integer -strict $span] || $span < 1} {
        error "code span must be a whole number of codes from 1 up, not \"$span\""
    }
    set codes {}
    for {set near [expr {max(0, $code - $span)}]} {$near <= min(31, $code + $span)} {incr near} {
        lappend codes $near
    }
    return $codes
}

# best code of a dict of code and sndr, and its loss against the searched code
proc ::model::best_code {sndrs code} {
    if {![dict exists $sndrs $code]} {
        error "no sndr at the searched code $code"
    }
    set best $code
    dict for {near sndr} $sndrs {
        if {![string is double -strict $sndr] || [regexp -nocase {nan|inf} $sndr]} {
            error "sndr at code $near is not a number: \"$sndr\""
        }
        if {$sndr > [dict get $sndrs $best]} {
            set best $near
        }
    }
    set loss [expr {[dict get $sndrs $best] - [dict get $sndrs $code]}]
    return [list $best [dict get $sndrs $best] $loss]
}

# 2 MHz sndr at each code near the searched one, the searched code's own taken
# from the bench's record
proc ::model::span_sndrs {prefix code span searched_sndr} {
    set sndrs [dict create]
    foreach near [code_span $code $span] {
        if {$near == $code} {
            dict set sndrs $near $searched_sndr
        } else {
            set codes [read_codes ${prefix}_2m_code$near.txt]
            dict set sndrs $near [dict get [::measure::spectral_figures $codes [dict get $::model::records 2m]] sndr_db]
        }
    }
    return $sndrs
}

# the tests source this file for its procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

::whole::main model {
    lassign [::whole::setup] root header netlist vddd vdd

    # a run without a mismatch sample has an empty seed
    set sample [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : {}}]
    set seed [expr {$sample eq {} ? 1 : $sample}]
    set started [clock milliseconds]

    # codes held near the searched one, checked before the transistor runs
    set span [expr {[info exists ::env(MODEL_CODE_SPAN)] ? $::env(MODEL_CODE_SPAN) : {}}]
    if {$span ne {}} {
        ::model::code_span 0 $span
    }

    # residue path at cal 0 and each bit alone; the cal 0 run converts its
    # held sample at codes 14 and 17 as well, for the cubic
    set tops [dict create]
    set changes [dict create]
    foreach cal $::model::calibration_codes {
        set frames [expr {$cal == 0 ? {{15 0} {16 1} {14 1} {17 1}} : {{15 0} {16 1}}}]
        set log [::whole::simulate path$cal [::blocks::path_deck $root $header $netlist $frames $cal]]
        set count [llength $frames]
        lassign [::blocks::readings $log top $count] low high
        lassign [::blocks::readings $log residue $count] residue15 residue16
        dict set tops $cal [::blocks::attenuation $low $high]
        dict set changes $cal [expr {$residue16 - $residue15}]
        if {$cal == 0} {
            set inputs [::blocks::readings $log input $count]
            set residues [::blocks::readings $log residue $count]
            set common [lindex [::blocks::readings $log common $count] 0]
        }
    }
    set cubic [::blocks::cubic_term $inputs $residues]

    # offsets, settling, sar2 steps and comparator 2 at the sar2 common mode
    set trip [expr {[::offset::trip $header $netlist] / 1000}]
    set zero [expr {[::whole::figure [::whole::simulate zero [::offset::zero_deck $header $netlist]] mdac_zero_mv] / 1000}]
    set log [::whole::simulate settle [::blocks::settle_deck $root $header $netlist 0.015]]
    set settle [expr {[::whole::figure $log sampled] / [::whole::figure $log final]}]
    set plates [::blocks::readings [::whole::simulate sar2 [::blocks::sar2_deck $root $header $netlist $common]] plates 7 2]
    set steps [::blocks::sar2_steps $plates]
    set trip2 [::whole::figure [::whole::simulate comparator2 [::blocks::trip2_deck $header $netlist $common]] comparator2_trip]
    set noise [::noise::estimate $root $header $netlist]
    set transistor_ms [expr {[clock milliseconds] - $started}]

    # parameters
    set k0 [dict get $tops 0]
    set bits {}
    foreach cal [lrange $::model::calibration_codes 1 end] {
        lappend bits [dict get $tops $cal]
    }
    set gains {}
    dict for {cal change} $changes {
        lappend gains [::blocks::static_gain [dict get $tops $cal] $zero $cubic $settle $change]
    }
    set gain [expr {[tcl::mathop::+ {*}$gains] / [llength $gains]}]
    set parameters [dict create \
        sampling_noise [dict get $noise sampling_v] \
        sar1_unit_sigma [::model::sar1_sigma $netlist] \
        cmp1_offset $trip \
        cmp1_noise [dict get $noise cmp1_v] \
        k_cal0 $k0]
    foreach step [::blocks::inverse_steps $k0 $bits] bit {0 1 2 3 4} {
        dict set parameters inv_k_bit$bit $step
    }
    dict set parameters mdac_gain $gain
    dict set parameters mdac_cubic $cubic
    dict set parameters mdac_zero $zero
    dict set parameters mdac_settle $settle
    dict set parameters mdac_noise [dict get $noise mdac_v]
    foreach side {p n} {
        for {set bit 0} {$bit < 6} {incr bit} {
            dict set parameters sar2_step_$side$bit [dict get $steps $side$bit]
        }
    }
    dict set parameters cmp2_offset $trip2
    dict set parameters cmp2_noise [dict get $noise cmp2_v]
    set title "written by benches/model.tcl at [::whole::require SIGNOFF_CORNER] on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
    if {$sample eq {}} {
        append title ", nominal models, model seed $seed"
    } else {
        append title ", mismatch sample and model seed $seed"
    }
    append title ", [::model::views $netlist]"
    ::blocks::write_parameters params.txt $title $parameters

    # search, both records and the search sweep in icarus
    set sources [list [file join $root rtl thalix_model.sv] [file join $root rtl thalix_cal.sv] [file join $root benches model_tb.sv]]
    set expected {cal_code gain_nominal}
    for {set step 0} {$step < $::model::sweep_steps} {incr step} {
        lappend expected sweep_gain$step
    }
    set prefix [file join [pwd] model]
    set plusargs [list +params=[file join [pwd] params.txt] +seed=$seed +records=$prefix]
    if {$span ne {}} {
        lappend plusargs +span=$span
    }
    set log [::icarus::run $sources [file join [pwd] icarus] $plusargs $expected]
    set code [::icarus::figure $log cal_code]
    set sweep {}
    for {set step 0} {$step < $::model::sweep_steps} {incr step} {
        lappend sweep [::icarus::figure $log sweep_gain$step]
    }
    set figures [dict create]
    dict for {name cycles} $::model::records {
        dict set figures $name [::measure::spectral_figures [::model::read_codes ${prefix}_$name.txt] $cycles]
    }

    # model gain against a transistor residue run of its own at the searched
    # code. the fitted runs above are not reused, because against them the row
    # would measure the spread of the fit. the model's own draws are left out
    # here, because the transistor runs have none of them
    set started [clock milliseconds]
    set transistor [::residue::gain $root $header $netlist $code]
    incr transistor_ms [expr {[clock milliseconds] - $started}]
    set model_gain [::icarus::figure $log gain_nominal]
    set k_code [::model::attenuation $parameters $code]

    puts "sndr_db = [format %.2f [dict get $figures 2m sndr_db]]"
    puts "sfdr_db = [format %.2f [dict get $figures 2m sfdr_db]]"
    puts "sndr_9m7_db = [format %.2f [dict get $figures 9m7 sndr_db]]"
    puts "gain_error_pct = [format %.3f [expr {100.0 * abs($model_gain / $transistor - 1)}]]"
    puts "search_error_pct = [format %.3f [::blocks::search_error $sweep 4.0]]"
    puts "cal_code = $code"
    puts "model_gain = [format %.4f $model_gain]"
    puts "transistor_gain = [format %.4f $transistor]"
    puts "k_cal0 = [format %.4f $k0]"
    puts "k_cal31 = [format %.4f [::model::attenuation $parameters 31]]"
    puts "mdac_gain = [format %.4f $gain]"
    puts "mdac_settle = [format %.6f $settle]"
    puts "noise_sampling_uv = [format %.1f [expr {1e6 * [dict get $noise sampling_v]}]]"
    puts "noise_cmp1_uv = [format %.1f [expr {1e6 * [dict get $noise cmp1_v] / $k_code}]]"
    puts "noise_mdac_uv = [format %.1f [expr {1e6 * [dict get $noise mdac_v] / $model_gain}]]"
    puts "noise_cmp2_uv = [format %.1f [expr {1e6 * [dict get $noise cmp2_v] / $model_gain}]]"
    puts "transistor_s = [format %.1f [expr {$transistor_ms / 1000.0}]]"

    if {$span ne {}} {
        set sndrs [::model::span_sndrs $prefix $code $span [dict get $figures 2m sndr_db]]
        lassign [::model::best_code $sndrs $code] best sndr_best loss
        puts "best_code = $best"
        puts "sndr_best_db = [format %.2f $sndr_best]"
        puts "sndr_loss_db = [format %.2f $loss]"
    }
}
