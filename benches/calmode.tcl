source [file join [pwd] benches whole.tcl]

::whole::main calmode {
    lassign [::whole::setup] root header netlist vddd vdd

    # forced codes changed just after each strobe, as the search does, with
    # the held sample converted again in frames 4 and 5
    set codes {15 16 0 31 9 22 16 15 15}
    set hold {0 0 0 0 1 1 0 0 0}
    set frame [expr {16 * $::whole::period}]
    set stop [expr {$::whole::first_frame + [llength $codes] * $frame}]
    set options [dict create stop $stop amplitude 0.4 frequency 1.01e6 phase_deg 0 \
        pd_release $::whole::release cal 16 force [lrepeat [llength $codes] 1] \
        fcode $codes hold $hold]
    ::whole::run $root $header $netlist $options

    set samples [::measure::sample_codes [::measure::read_wrdata codes.txt] $vddd]
    set first [expr {$::whole::first_frame + 6.5 * $::whole::period}]
    lassign [::measure::forced_mismatches $samples $codes $first $frame] checked wrong
    puts "checked = $checked"
    puts "mismatches = $wrong"
    puts [::whole::audit $vdd $vddd]
}
