bias start-up after power-down release and after a supply ramp
.options reltol=1e-4

* copy a holds pd high until 1 us and copy b keeps pd low, both on the same supply ramp
VSUPA vdda 0 pwl(0 0 500n {vdd})
VSUPB vddb 0 pwl(0 0 500n {vdd})
VMDACA vdda vdda_mdac dc 0
VMDACB vddb vddb_mdac dc 0
VPD pd_src 0 pwl(0 0 500n {vdd} 1u {vdd} 1.0001u 0)
RPDA pd_src pda 1k
RPDB 0 pdb 1k

* mdac levels: inputs at the common mode, shorts closed, calibration code 16.
* the off units stay parked, because their floating bottom plates forward-bias
* the park switches' wells while vdda ramps up and made the run fifteen times slower
VCM cm_src 0 dc 0.8
RCMA cm_src cma 100
RCMB cm_src cmb 100
RCALA vdda cal4a 1k
RCALB vddb cal4b 1k
RLOWA 0 lowa 1k
RLOWB 0 lowb 1k

* references for the sar2 loads
VREFP refp_src 0 dc 1.1
VREFN refn_src 0 dc 0.5
RREFP refp_src vrefp 10
RREFN refn_src vrefn 10

* copy a
XBIASA vdda 0 pda vbna bias
XMDACA vdda_mdac 0 cma cma outpa outna vbna cal4a cal4a lowa lowa lowa lowa cal4a cma mdac
XSAR2A vdda 0 vrefp vrefn outpa outna toppa topna lowa lowa lowa lowa cal4a lowa cal4a lowa sar2_dac
CCMPPA toppa 0 15f $ comparator 2 input estimate
CCMPNA topna 0 15f $ comparator 2 input estimate

* copy b
XBIASB vddb 0 pdb vbnb bias
XMDACB vddb_mdac 0 cmb cmb outpb outnb vbnb cal4b cal4b lowb lowb lowb lowb cal4b cmb mdac
XSAR2B vddb 0 vrefp vrefn outpb outnb toppb topnb lowb lowb lowb lowb cal4b lowb cal4b lowb sar2_dac
CCMPPB toppb 0 15f $ comparator 2 input estimate
CCMPNB topnb 0 15f $ comparator 2 input estimate

.control
set num_threads=1
save i(vsupa) i(vsupb) i(vmdaca) i(vmdacb) v(vbna) v(vbnb) v(pda)
tran 0.5n 1600n 0 0.5n

* the tail current is the mdac supply current
let taila = i(vmdaca)
let tailb = i(vmdacb)
meas tran finala avg taila from=1550n to=1600n
meas tran finalb avg tailb from=1550n to=1600n

* last sample outside 5% of the final value, from the whole record, so no search can fail
* copy b is timed from the end of the ramp, and zero means it had settled before
let outa = abs(taila - finala) gt 0.05*finala
let outb = abs(tailb - finalb) gt 0.05*finalb
let lasta = vecmax(time*outa)
let lastb = vecmax(time*outb)
let start_ns = (lasta - 1u)*1e9
let ramp_ns = (lastb - 500n)*1e9
if finala < 100u
  let start_ns = 10000
end
if ramp_ns < 0
  let ramp_ns = 0
end
if finalb < 100u
  let ramp_ns = 10000
end
echo "start_ns = $&start_ns"
echo "ramp_ns = $&ramp_ns"

* power-down current of copy a just before release, from the bias, the mdac and the sar2 dac
meas tran pd_a find i(vsupa) at=990n
let pd_ua = -pd_a*1e6
let tail_ua = finala*1e6
echo "pd_ua = $&pd_ua"
echo "tail_ua = $&tail_ua"
.endc
.end
