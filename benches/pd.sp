power-down current with the clock running
.include cells/sar1.spice
.include cells/sar2.spice
.include cells/thalix.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcm vcms 0 0.8
rcm vcms vcm 100
vr1p r1ps 0 1.1
rr1p r1ps vref1p 10
vr1n r1ns 0 0.5
rr1n r1ns vref1n 10
vr2p r2ps 0 1.1
rr2p r2ps vref2p 10
vr2n r2ns 0 0.5
rr2n r2ns vref2n 10
vinp inps 0 0.8
rinp inps vinp 50
vinn inns 0 0.8
rinn inns vinn 50
vclk clks 0 pulse(0 {vddd} 1n 100p 100p 1.4625n 3.125n)
rclk clks clk 50
vpd pds 0 {vddd}
rpd pds pd 500
* thalix_cal is reset once, then keeps its code through power-down
vrst rsts 0 pwl(0 0 5n 0 5.1n {vddd})
rrst rsts rst_n 500

xadc vdda 0 vddd 0 vinp vinn vcm vref1p vref1n vref2p vref2n clk pd
+ cal0 cal1 cal2 cal3 cal4 force fcode0 fcode1 fcode2 fcode3 fcode4 hold
+ d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 stb thalix
xcal vddd 0 stb rst_n pd d1_0 d1_1 d1_2 d1_3 d1_4 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5
+ cal0 cal1 cal2 cal3 cal4 force fcode0 fcode1 fcode2 fcode3 fcode4 hold
+ cal_done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 thalix_cal

.control
set num_threads=1
save i(vdda) i(vddd) i(vcm) i(vr1p) i(vr1n) i(vr2p) i(vr2n)
tran 0.5n 60n
meas tran i_vdda avg i(vdda) from=20n to=60n
meas tran i_vddd avg i(vddd) from=20n to=60n
meas tran i_vcm avg i(vcm) from=20n to=60n
meas tran i_vr1p avg i(vr1p) from=20n to=60n
meas tran i_vr1n avg i(vr1n) from=20n to=60n
meas tran i_vr2p avg i(vr2p) from=20n to=60n
meas tran i_vr2n avg i(vr2n) from=20n to=60n
let current_ua = (abs(i_vdda)+abs(i_vddd)+abs(i_vcm)+abs(i_vr1p)+abs(i_vr1n)+abs(i_vr2p)+abs(i_vr2n))*1e6
let vdda_ua = abs(i_vdda)*1e6
let vddd_ua = abs(i_vddd)*1e6
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "current_ua = $&current_ua"
.endc
.end
