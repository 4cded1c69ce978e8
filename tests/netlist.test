package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl netlist.tcl]

set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set pins [::netlist::spice_pins [file join $kit spice sg13g2_stdcell.spice]]
set outputs [::netlist::liberty_outputs [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]]
set three [::netlist::read_text [file join $root tests cases netlist_three.v]]

proc convert {text} {
    ::netlist::convert [::netlist::parse $text] $::pins $::outputs "three cells"
}

test netlist-1.1 {three cells in the kit's pin order} {
    convert $three
} {* three cells
.subckt three VDDD VSSD CK A0 A1 Q

x_1_ _0_ A0 A1 VDDD VSSD sg13g2_nand2_1
x_2_ state_n _0_ VDDD VSSD sg13g2_inv_1
x_3_ Q _3__Q_N CK state_n VDDD VDDD VSSD sg13g2_dfrbp_1
.ends three
}

test netlist-1.2 {a garbled line fails} -body {
    convert [string map {".B(A[1])," ".B(A[1]) #,"} $three]
} -returnCodes error -result {line 14: cannot read "#,"}

test netlist-1.3 {a missing bracket fails} -body {
    convert [string map {".B(A[1])," ".B(A[1)),"} $three]
} -returnCodes error -result {line 14: expected "]" but found ")"}

test netlist-1.4 {an unknown cell fails} -body {
    convert [string map {sg13g2_inv_1 sg13g2_inv_3} $three]
} -returnCodes error -result {unknown cell sg13g2_inv_3 (instance _2_)}

test netlist-1.5 {an unconnected input fails} -body {
    convert [string map {".RESET_B(1'h1)" ".RESET_B()"} $three]
} -returnCodes error -result {input RESET_B of _3_ (sg13g2_dfrbp_1) is not connected}

test netlist-1.6 {an assign that shorts two ports fails} -body {
    convert [string map {endmodule "  assign Q = CK;\nendmodule"} $three]
} -returnCodes error -result {assign joins Q and CK, which must stay apart in the subcircuit}

test netlist-1.7 {an assign names an inner net after its port} {
    lindex [split [convert [string map {".Q(Q)" ".Q(_9_)" endmodule "  assign Q = _9_;\nendmodule"} $three]] \n] 5
} {x_3_ Q _3__Q_N CK state_n VDDD VDDD VSSD sg13g2_dfrbp_1}

test netlist-1.8 {bus bits after a trailing digit take an underscore} {
    ::netlist::port_bits {{input D1 4 0} {output CAL 1 0} {output FORCE {} {}}}
} {{D1[0]} D1_0 {D1[1]} D1_1 {D1[2]} D1_2 {D1[3]} D1_3 {D1[4]} D1_4 {CAL[0]} CAL0 {CAL[1]} CAL1 FORCE FORCE}

cleanupTests
