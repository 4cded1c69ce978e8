source [file join [pwd] benches whole.tcl]

namespace eval ::offset {}

# the comparator trip comes from a clocked ramp on the comparator alone, and
# the mdac zero from a dc sweep of the same sample. the zero deck places the
# comparator first, as the trip deck does, so both decks draw the comparator's
# mismatch alike and the mdac's after it
proc ::offset::trip_deck {header netlist} {
    return "comparator trip at the sar1 top plates
.include $header
.include $netlist

* a differential ramp of 30 mV in 250 ns (0.38 mV a decision), deciding every clock
vdda vdda 0 {vdd}
vtp tps 0 pwl(0 0.7925 20n 0.7925 270n 0.8075)
vtn tns 0 pwl(0 0.8075 20n 0.8075 270n 0.7925)
rtp tps top1p 1k
rtn tns top1n 1k
* sar1 dac and calibration array seen from the top plates, estimate
ctp top1p 0 1.3p
ctn top1n 0 1.3p
* mdac inputs, extracted wiring and gate, estimate
cmp top1p 0 50f
cmn top1n 0 50f
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.4625n 3.125n)
rclk clks ck 50

xcmp vdda 0 top1n top1p ck outp outn valid comparator

* gear with the step held to 0.2 ns; without the hold more samples stop on a
* time step at the top plate, and two at ss_hot still do
.option method=gear
.control
set num_threads=1
save v(vdda) v(outp) v(top1p) v(top1n)
tran 0.5n 280n 0 0.2n
let half = 0.5*v(vdda)\[0\]
meas tran trip when v(outp)=\$&half fall=1 td=25n
* the plates lag the ramp, so the trip is read on them at the start of the
* clock edge that took the first decision the other way
let edge = 1e-9 + 3.125e-9*floor((trip - 1e-9)/3.125e-9)
let input = v(top1p) - v(top1n)
meas tran trip_v find input at=\$&edge
let trip_mv = 1000*trip_v
echo \"comparator_trip_mv = \$&trip_mv\"
.endc
.end
"
}

proc ::offset::zero_deck {header netlist} {
    return "mdac input zero at the sar1 top plates
.include $header
.include $netlist

vdda vdda 0 {vdd}
vdiff diff 0 0
btp tps 0 v = 0.8 + 0.5*v(diff)
btn tns 0 v = 0.8 - 0.5*v(diff)
rtp tps top1p 1k
rtn tns top1n 1k
vclk ck 0 0
vpd pd 0 0
vlo lo 0 0
vhi hi 0 {vdd}

xcmp vdda 0 top1n top1p ck outp outn valid comparator
xbias vdda 0 pd vbn bias
vcm vcms 0 0.8
rcm vcms vcm 100
xmdac vdda 0 top1p top1n resp resn vbn lo lo lo lo lo lo hi vcm mdac
* sar2 top plates, estimate
cresp resp 0 0.6p
cresn resn 0 0.6p

.control
set num_threads=1
dc vdiff -15m 15m 0.1m
let vres = v(resp)-v(resn)
meas dc zero when vres=0 cross=1
let zero_mv = 1000*zero
echo \"mdac_zero_mv = \$&zero_mv\"
.endc
.end
"
}

# the offset bench itself, unless another bench sources the decks above
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    ::whole::main offset {
        lassign [::whole::setup] root header netlist

        set trip [::whole::figure [::whole::simulate trip [::offset::trip_deck $header $netlist]] comparator_trip_mv]
        set zero [::whole::figure [::whole::simulate zero [::offset::zero_deck $header $netlist]] mdac_zero_mv]
        set total [expr {$trip - $zero}]

        puts "comparator_trip_mv = [format %.4f $trip]"
        puts "mdac_zero_mv = [format %.4f $zero]"
        puts "total_mv = [format %.4f $total]"
        puts "target_margin_mv = [format %.4f [expr {9 - abs($total)}]]"
    }
}
