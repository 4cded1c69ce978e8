source [file join [pwd] benches whole.tcl]

::whole::main convert {
    lassign [::whole::setup] root header netlist vddd vdd

    set cal [::whole::trim $root $header $netlist]

    # awake from the start, so the counter finds its cycle by itself. 16
    # conversions at 20 MS/s are 1.5 cycles of 1.875 MHz, so a second record
    # with the sine 180 degrees ahead holds samples 16 to 31 of a coherent
    # 32-sample record of 3 cycles. the two run side by side, each in its own
    # folder
    set frame [expr {16 * $::whole::period}]
    set first 100e-9
    set count 16
    set stop [expr {$first + $count * $frame + 5e-9}]
    set runs {}
    foreach folder {first second} phase {17 197} {
        set options [dict create stop $stop amplitude [expr {0.6 * pow(10, -1 / 20.0)}] \
            frequency 1.875e6 phase_deg $phase pd_release never cal $cal \
            power_from $first power_to [expr {$first + $count * $frame}]]
        lappend runs [::whole::start $root $header $netlist $options $folder]
    }

    # forced codes beside them, changed just after each strobe as the search
    # does, with the held sample converted again in frames 4 and 5
    set codes {15 16 0 31 9 22 16 15 15}
    set hold {0 0 0 0 1 1 0 0 0}
    set forced [dict create stop [expr {$::whole::first_frame + [llength $codes] * $frame}] \
        amplitude 0.4 frequency 1.01e6 phase_deg 0 pd_release $::whole::release cal 16 \
        force [lrepeat [llength $codes] 1] fcode $codes hold $hold]
    lappend runs [::whole::start $root $header $netlist $forced calmode]
    set logs [lrange [::whole::finish $runs] 0 1]

    set powers {}
    foreach log $logs folder {first second} {
        if {![regexp -line {^power_mw = (\S+)$} $log line power] || ![string is double -strict $power]} {
            error "$folder/whole.log has no power figure"
        }
        lappend powers $power
    }

    # the strobe times of the two records must agree sample by sample
    set from_ns [expr {$first * 1e9}]
    set figures [exec tclsh [file join $root tcl figures.tcl] convert first/codes.txt second/codes.txt \
        --vddd $vddd --from-ns $from_ns --count $count --cycles 3 --max-skew-ps 10]

    set audit [::whole::audit_counts $vdd $vddd first]
    dict for {name value} [::whole::audit_counts $vdd $vddd second] {
        dict incr audit $name $value
    }

    set samples [::measure::sample_codes [::measure::read_wrdata calmode/codes.txt] $vddd]
    set from [expr {$::whole::first_frame + 6.5 * $::whole::period}]
    lassign [::measure::forced_mismatches $samples $codes $from $frame] checked wrong

    puts $figures
    puts [::whole::audit_lines $audit]
    puts "calmode_checked = $checked"
    puts "calmode_mismatches = $wrong"
    dict for {name value} [::whole::audit_counts $vdd $vddd calmode] {
        puts "calmode_$name = $value"
    }
    set core [expr {([lindex $powers 0] + [lindex $powers 1]) / 2.0}]
    set calibration [::whole::calibration_power $header $netlist $vddd first/codes.txt $first \
        [expr {$first + $frame}]]
    puts "power_core_mw = [format %.4f $core]"
    puts "power_thalix_cal_mw = [format %.4f $calibration]"
    puts "power_mw = [format %.4f [expr {$core + $calibration}]]"
    puts "cal_code = $cal"
}
