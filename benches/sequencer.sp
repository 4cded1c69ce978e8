sequencer timing at transistor level
.include cells/sequencer.spice

vdd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 1n 100p 100p 1.4625n 3.125n)
rclk clks clk 50
vpd pds 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
rpd pds pd 1k

* comparator outputs, a fixed pattern that changes every 1.5625 ns
vcmp1 cmp1s 0 pulse(0 {vddd} 2.7n 100p 100p 4.59n 9.5n)
rcmp1 cmp1s cmp1n 500
vcmp2 cmp2s 0 pulse(0 {vddd} 1.9n 100p 100p 3.0n 7.3n)
rcmp2 cmp2s cmp2n 500
vlo lo 0 0
vhi hi 0 {vddd}

xseq vddd 0 clk pd lo lo lo lo lo lo lo lo hi lo lo lo cmp1n cmp2n ck1 ck2
+ c1_1 c1_2 c1_3 c1_4 c1_5 dp1 en1 trkt trkb short cal0 cal1 cal2 cal3 cal4
+ c2_1 c2_2 c2_3 c2_4 c2_5 dp2 trk2 sht2 d1_0 d1_1 d1_2 d1_3 d1_4
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 stb park az sequencer

* loads: dac driver inputs and comparator clocks, estimates
cl1 c1_1 0 10f
cl2 c1_2 0 10f
cl3 c1_3 0 10f
cl4 c1_4 0 10f
cl5 c1_5 0 10f
cl6 dp1 0 10f
cl7 en1 0 20f
cl8 trkt 0 10f
cl9 trkb 0 10f
cl10 short 0 10f
cl11 c2_1 0 10f
cl12 c2_2 0 10f
cl13 c2_3 0 10f
cl14 c2_4 0 10f
cl15 c2_5 0 10f
cl16 dp2 0 10f
cl17 trk2 0 10f
cl18 sht2 0 10f
cl19 ck1 0 30f
cl20 ck2 0 30f
cl21 stb 0 10f
cl22 park 0 20f

.control
set num_threads=1
tran 1n 130n
let half = 0.5*v(vddd)[0]
* ck1 also pulses once in phase 2, before the sampling edge: the dummy
* decision that comparator 1 takes in its zero; the first decision on the
* sample is the first ck1 edge after trkt falls
meas tran t_sample when v(trkt)=$&half fall=1
meas tran t_decide when v(ck1)=$&half rise=1 from=$&t_sample
let first_ns = (t_decide - t_sample)*1e9
echo "sample_to_decision_ns = $&first_ns"
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(trkt) v(trkb) v(en1) v(ck1) v(ck2) v(c1_1) v(c1_2) v(c1_3) v(c1_4) v(c1_5) v(dp1) v(short) v(c2_1) v(c2_2) v(c2_3) v(c2_4) v(c2_5) v(dp2) v(trk2) v(sht2) v(stb) v(park) v(az)
.endc
.end
