calibration park against the release of the sar1 top plates
.include cells/sequencer.spice

vdd vddd 0 {vddd}
vdda vdda 0 {vdd}
vclk clks 0 pulse(0 {vddd} 1n 100p 100p 1.4625n 3.125n)
rclk clks clk 50
vpd pds 0 pwl(0 {vddd} 10n {vddd} 10.1n 0)
rpd pds pd 1k
vcm vcms 0 0.8
rcm vcms vcm 100
vlo lo 0 0

xseq vddd 0 clk pd lo lo lo lo lo lo lo lo lo lo lo lo lo lo ck1 ck2
+ c1_1 c1_2 c1_3 c1_4 c1_5 dp1 en1 trkt trkb short cal0 cal1 cal2 cal3 cal4
+ c2_1 c2_2 c2_3 c2_4 c2_5 dp2 trk2 sht2 d1_0 d1_1 d1_2 d1_3 d1_4
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 stb park az sequencer

* every calibration bit off, so all five gate lines leave the park
xbias vdda 0 pd vbn bias
xmdac vdda 0 vcm vcm outp outn vbn short park cal0 cal1 cal2 cal3 cal4 vcm mdac

* sar1 loads on the sampling lines, estimates
cl1 trkt 0 60f
cl2 trkb 0 60f
cl3 en1 0 120f

.control
set num_threads=1
tran 1n 84n
let half = 0.5*v(vddd)[0]
let gate_off = 0.9*v(vdda)[0]

* second tracking frame, so the counter runs from a settled start
meas tran trkt_fall when v(trkt)=$&half fall=2
meas tran en1_rise when v(en1)=$&half rise=2
meas tran park_off0 when v(xmdac.calb0)=$&gate_off rise=2
meas tran park_off1 when v(xmdac.calb1)=$&gate_off rise=2
meas tran park_off2 when v(xmdac.calb2)=$&gate_off rise=2
meas tran park_off3 when v(xmdac.calb3)=$&gate_off rise=2
meas tran park_off4 when v(xmdac.calb4)=$&gate_off rise=2
let last_off = park_off0
let last_off = park_off1 gt last_off ? park_off1 : last_off
let last_off = park_off2 gt last_off ? park_off2 : last_off
let last_off = park_off3 gt last_off ? park_off3 : last_off
let last_off = park_off4 gt last_off ? park_off4 : last_off
let lead_ns = (trkt_fall - last_off)*1e9
let release_to_en1_ns = (en1_rise - trkt_fall)*1e9
echo "park_lead_ns = $&lead_ns"
echo "trkt_to_en1_ns = $&release_to_en1_ns"
.endc
.end
