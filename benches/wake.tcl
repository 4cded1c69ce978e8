source [file join [pwd] benches whole.tcl]

::whole::main wake {
    lassign [::whole::setup] root header netlist vddd vdd

    set cal [::whole::trim $root $header $netlist]

    # power-down release at 10 ns, then 24 samples taken from 400 ns on;
    # a sample reaches its strobe 57.8 ns after it is taken
    set release $::whole::release
    set frame [expr {16 * $::whole::period}]
    set stop [expr {$release + 400e-9 + 24 * $frame + 60e-9}]
    set options [dict create stop $stop amplitude [expr {0.6 * pow(10, -1 / 20.0)}] \
        frequency 1.01e6 phase_deg 40 pd_release $release cal $cal]
    ::whole::run $root $header $netlist $options

    set from_ns [expr {($release + 400e-9 + 57.8e-9) * 1e9}]
    puts [exec tclsh [file join $root tcl figures.tcl] wake codes.txt --vddd $vddd --from-ns $from_ns]
    puts [::whole::audit $vdd $vddd]
    puts "cal_code = $cal"
}
