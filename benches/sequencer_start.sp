sequencer start-up with PD low and the counter in an illegal state
.include cells/sequencer.spice

vdd vddd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 1n 100p 100p 1.4625n 3.125n)
rclk clks clk 50
vpd pd 0 0
vcmp cmp 0 0
vlo lo 0 0

xseq vddd 0 clk pd lo lo lo lo lo lo lo lo lo lo lo lo cmp cmp ck1 ck2
+ c1_1 c1_2 c1_3 c1_4 c1_5 dp1 en1 trkt trkb short cal0 cal1 cal2 cal3 cal4
+ c2_1 c2_2 c2_3 c2_4 c2_5 dp2 trk2 sht2 d1_0 d1_1 d1_2 d1_3 d1_4
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 stb park az sequencer

* counter 10011010 (q7 to q0) and a released synchroniser: no legal phase
* pattern, and nothing but PD would reset it
.ic v(xseq.xq0.net5)=0 v(xseq.xq1.net5)={vddd} v(xseq.xq2.net5)=0 v(xseq.xq3.net5)={vddd}
.ic v(xseq.xq4.net5)={vddd} v(xseq.xq5.net5)=0 v(xseq.xq6.net5)=0 v(xseq.xq7.net5)={vddd}
.ic v(xseq.xsync1.net5)={vddd} v(xseq.xsync2.net5)={vddd}

cl1 trkt 0 10f
cl2 stb 0 10f
cl3 ck1 0 30f

.control
set num_threads=1
tran 1n 260n
let half = 0.5*v(vddd)[0]
meas tran track_rise1 when v(trkt)=$&half rise=last
meas tran track_fall1 when v(trkt)=$&half fall=last
meas tran strobe_first when v(stb)=$&half rise=1 td=150n
meas tran strobe_second when v(stb)=$&half rise=2 td=150n
let track_ns = (track_fall1-track_rise1)*1e9
let frame_ns = (strobe_second-strobe_first)*1e9
echo "track_ns = $&track_ns"
echo "frame_ns = $&frame_ns"
.endc
.end
