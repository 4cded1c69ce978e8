source [file join [pwd] benches whole.tcl]

::whole::main convert {
    lassign [::whole::setup] root header netlist vddd vdd

    set cal [::whole::trim $root $header $netlist]

    # awake from the start, so the counter finds its cycle by itself; then
    # 32 coherent samples, 3 cycles at 20 MS/s, -1 dBFS
    set frame [expr {16 * $::whole::period}]
    set first 100e-9
    set stop [expr {$first + 33 * $frame}]
    set options [dict create stop $stop amplitude [expr {0.6 * pow(10, -1 / 20.0)}] \
        frequency 1.875e6 phase_deg 17 pd_release never cal $cal power_from $first]
    set log [::whole::run $root $header $netlist $options]
    if {![regexp -line {^power_mw = (\S+)$} $log line power]} {
        error "whole.log has no power figure"
    }

    set from_ns [expr {$first * 1e9}]
    set figures [exec tclsh [file join $root tcl figures.tcl] convert codes.txt \
        --vddd $vddd --from-ns $from_ns --count 32 --cycles 3]
    puts $figures
    puts [::whole::audit $vdd $vddd]
    puts "power_mw = [format %.4f $power]"
    puts "cal_code = $cal"
}
