source [file join [pwd] benches whole.tcl]

::whole::main wake {
    lassign [::whole::setup] root header netlist vddd vdd

    # a second stimulus for the audit comes in through the environment
    set frequency 1.01e6
    set phase 40
    if {[info exists ::env(WAKE_FREQUENCY_HZ)]} {
        set frequency [::measure::check_number $::env(WAKE_FREQUENCY_HZ) WAKE_FREQUENCY_HZ]
    }
    if {[info exists ::env(WAKE_PHASE_DEG)]} {
        set phase [::measure::check_number $::env(WAKE_PHASE_DEG) WAKE_PHASE_DEG]
    }

    set cal [::whole::trim $root $header $netlist]

    # power-down release at 10 ns, then 16 samples taken from 400 ns on. a
    # sample is taken at phase 4 of its frame and reaches its strobe 57.8 ns
    # later, so the run stops 5 ns after the 16th strobe
    set release $::whole::release
    set period $::whole::period
    set frame [expr {16 * $period}]
    set count 16
    set taken [expr {$::whole::first_frame + 4 * $period}]
    set first [expr {$taken + ceil(($release + 400e-9 - $taken) / $frame) * $frame}]
    set stop [expr {$first + ($count - 1) * $frame + 57.8e-9 + 5e-9}]
    set options [dict create stop $stop amplitude [expr {0.6 * pow(10, -1 / 20.0)}] \
        frequency $frequency phase_deg $phase pd_release $release cal $cal]
    ::whole::run $root $header $netlist $options

    set from_ns [expr {($release + 400e-9 + 57.8e-9) * 1e9}]
    puts [exec tclsh [file join $root tcl figures.tcl] wake codes.txt --vddd $vddd --from-ns $from_ns \
        --frequency-hz $frequency --count $count]
    puts [::whole::audit $vdd $vddd]
    puts "cal_code = $cal"
}
