source [file join [pwd] tcl icarus.tcl]

# runs in the project root; the work goes into signoff's run folder when there
# is one
if {[catch {
    set root [pwd]
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
    set rtl [file join $root rtl]

    set log [::icarus::run [list [file join $rtl thalix_cal.sv] [file join $rtl thalix_cal_reset_tb.sv]] \
        [file join $folder reset] {} unknown_outputs]
    set unknown [::icarus::figure $log unknown_outputs]

    # the model runs with the parameters of one model bench run at tt
    set params [file join $root tests cases model_tt.params]
    set log [::icarus::run [list [file join $rtl thalix_model.sv] [file join $rtl thalix_cal.sv] \
        [file join $root benches logic_tb.sv]] [file join $folder search] [list +params=$params +seed=1] \
        {checks failures}]
    foreach line [split $log \n] {
        if {[string match "failed: *" $line]} {
            puts stderr $line
        }
    }
    puts "checks = [::icarus::figure $log checks]"
    puts "worst_gain_error_pct = [::icarus::figure $log worst_gain_error_pct]"
    puts "failures = [::icarus::figure $log failures]"
    puts "unknown_outputs = $unknown"
} message]} {
    puts stderr "logic: [lindex [split $message \n] 0]"
    exit 1
}
