source [file join [pwd] benches whole.tcl]
source [file join [pwd] benches blocks.tcl]

::whole::main redundancy {
    lassign [::whole::setup] root header netlist

    set code [::whole::trim $root $header $netlist]

    # k at the trim code from the top plates at codes 15 and 16
    set log [::whole::simulate path [::blocks::path_deck $root $header $netlist {{15 0} {16 1}} $code]]
    lassign [::blocks::readings $log top 2] low high
    set k [::blocks::attenuation $low $high]

    # half a sar1 step at the input, seen at the top plates
    set redundancy [expr {1000 * $k * $::residue::step / 2}]

    puts "trim_code = $code"
    puts "k_trim = [format %.5f $k]"
    puts "redundancy_mv = [format %.4f $redundancy]"
}
