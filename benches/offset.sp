first-stage comparator and mdac input offset at the sar1 top plates
* a differential ramp of 30 mV in 250 ns on the top plates (0.38 mV a
* decision), with the comparator deciding every clock and the mdac tracking it

* at the trapezoidal default 4 of 120 samples stopped on a time step at the top plate,
* and with gear 3 of 120 still did so unless the step is held to 0.25 ns (0.2 ns
* since the mdac has its park gates, which stopped one more at 0.25 ns)
.option method=gear

vdda vdda 0 {vdd}
vtp tps 0 pwl(0 0.7925 20n 0.7925 270n 0.8075)
vtn tns 0 pwl(0 0.8075 20n 0.8075 270n 0.7925)
rtp tps top1p 1k
rtn tns top1n 1k
* sar1 dac and calibration array seen from the top plates, estimate
ctp top1p 0 1.3p
ctn top1n 0 1.3p
vclk clks 0 pulse(0 {vdd} 1n 100p 100p 1.4625n 3.125n)
rclk clks ck 50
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
save v(vdda) v(top1p) v(top1n) v(outp) v(resp) v(resn)
tran 0.5n 280n 0 0.2n
let half = 0.5*v(vdda)[0]
meas tran trip when v(outp)=$&half fall=1 td=25n
let vres = v(resp)-v(resn)
meas tran zero when vres=0 cross=1 td=25n
let trip_mv = -15 + 30*(trip-20e-9)/250e-9
let zero_mv = -15 + 30*(zero-20e-9)/250e-9
let total_mv = trip_mv - zero_mv
let margin_mv = 9 - abs(total_mv)
echo "comparator_trip_mv = $&trip_mv"
echo "mdac_zero_mv = $&zero_mv"
echo "total_mv = $&total_mv"
echo "target_margin_mv = $&margin_mv"
.endc
.end
