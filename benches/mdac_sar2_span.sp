sar2 dac attenuation and span, driven by the mdac
.options reltol=1e-4

* supplies and references
VCORE vdda 0 dc {vdd}
VREFP refp_src 0 dc 1.1
VREFN refn_src 0 dc 0.5
RREFP refp_src vrefp 10
RREFN refn_src vrefn 10
VHIGH high_src 0 dc {vdd}
VLOW low_src 0 dc 0
RHIGH high_src high 1k
RLOW low_src low 1k

* mdac with its inputs at the common mode, shorts open
RPD low pd 1k
XBIAS vdda 0 pd vbn bias
VCM cm_src 0 dc 0.8
RCMP cm_src inp 100
RCMN cm_src inn 100
XMDAC vdda 0 inp inn outp outn vbn low low low low low low high cm_src mdac

* sar2 tracks until 50 ns, then c5 falls at 60 ns
VTRK trk_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
VC5 c5_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
RTRK trk_src trk 1k
RC5 c5_src c5 1k
XSAR2 vdda 0 vrefp vrefn outp outn topp topn low low low low c5 low trk low sar2_dac
CCMP2P topp 0 15f $ comparator 2 input estimate
CCMP2N topn 0 15f $ comparator 2 input estimate

.control
set num_threads=1
save v(topp) v(topn)
tran 0.05n 100n 0 0.05n

* c5 moves half of the array across the 0.6 v reference span on each side
let vtop = v(topp) - v(topn)
meas tran before find vtop at=58n
meas tran after find vtop at=95n
let k2 = (before - after)/0.6
let span_mv = 2*k2*600
echo "k2 = $&k2"
echo "span_mv = $&span_mv"
.endc
.end
