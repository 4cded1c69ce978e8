sar1 top-plate kickback at comparator 1's clock
* the counter has five flops instead of the sequencer's eight, so a frame runs
* phases 0 to 9 only. the mdac's amplification in the missing phases does not
* bear on the plates
.include cells/sar1.spice
.option method=gear reltol=1e-4

.param phase=3.125n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlo lo 0 0
vhi hisource 0 {vddd}
rhi hisource hi 100

* references and common mode
vrefp refpsource 0 1.1
vrefn refnsource 0 0.5
vcm cmsource 0 0.8
rrefp refpsource vrefp 10
rrefn refnsource vrefn 10
rcm cmsource vcm 100

* held input, changed in phase 9 while the bootstrap switches are open
* frame 0: -323 and -105 mV at the plates, then about +2 mV at the third decision
* frame 1: about +2 mV at the first decision, then four negative ones
.param first=-0.4475
.param second=0.0025
.param change=33n
vinp sourcep 0 pwl(0 {0.8+first/2} {change} {0.8+first/2} {change+1n} {0.8+second/2})
vinn sourcen 0 pwl(0 {0.8-first/2} {change} {0.8-first/2} {change+1n} {0.8-second/2})
rinp sourcep vinp 50
rinn sourcen vinn 50

* sar1 power-down and counter reset until 5.5 ns, so the bootstrap
* capacitors charge and the comparator starts zeroed
vpd pd 0 0
vhold holdsource 0 pwl(0 {vddd} 5.5n {vddd} 5.6n 0)
vrun runsource 0 pwl(0 0 5.5n 0 5.6n {vddd})
rhold holdsource hold 500
rrun runsource run 500

* clock gate and clock nets
vclk clksource 0 pulse(0 {vddd} 1n 100p 100p 1.4625n {phase})
rclk clksource clk 50
xgate clkg clk hi vddd 0 sg13g2_nand2_2
xck ck clkg vddd 0 sg13g2_inv_4
xckn ckn ck vddd 0 sg13g2_inv_4
cwck ck 0 15f $ wire estimate
cwckn ckn 0 15f $ wire estimate

* johnson counter, ten phases
xq0 q0 qn0 ck qn4 run vddd 0 sg13g2_dfrbp_1
xq1 q1 qn1 ck q0 run vddd 0 sg13g2_dfrbp_1
xq2 q2 qn2 ck q1 run vddd 0 sg13g2_dfrbp_1
xq3 q3 qn3 ck q2 run vddd 0 sg13g2_dfrbp_1
xq4 q4 qn4 ck q3 run vddd 0 sg13g2_dfrbp_1

* other sequencer loads on the clock nets
* the five flops that this counter lacks load ck through an inv_1 each, as in the flop
xpin0 pin0 ck vddd 0 sg13g2_inv_1
xpin1 pin1 ck vddd 0 sg13g2_inv_1
xpin2 pin2 ck vddd 0 sg13g2_inv_1
xpin3 pin3 ck vddd 0 sg13g2_inv_1
xpin4 pin4 ck vddd 0 sg13g2_inv_1
xcap0 cap0 lo lo ckn vddd 0 sg13g2_nand3_1
xcap1 cap1 lo lo ckn vddd 0 sg13g2_nand3_1
xcap2 cap2 lo lo ckn vddd 0 sg13g2_nand3_1
xcap3 cap3 lo lo ckn vddd 0 sg13g2_nand3_1
xck2a ck2a ckn lo lo vddd 0 sg13g2_and3_2
xstb stb lo ckn vddd 0 sg13g2_dlhq_1

* sampling, park, zero and comparator clock
* park ignores the bench's hold, so that the off calibration units are parked
* and the operating point converges with the top plates floating
xtrkt trkt q3 q4 hold lo vddd 0 sg13g2_nor4_1
xtrkb trkb trkt vddd 0 sg13g2_dlygate4sd1_1
xen en1 trkt trkb vddd 0 sg13g2_nor2_1
xpark park q2 q4 lo lo vddd 0 sg13g2_nor4_1
xaz az azn ckn park run vddd 0 sg13g2_dfrbp_1
xck1d ck1d q3 hi q1 qn2 vddd 0 sg13g2_a22oi_1
xck1a ck1a ck1d ck vddd 0 sg13g2_nor2_2
xck1 ck1 ck1a vddd 0 sg13g2_buf_4
cwck1 ck1 0 20f $ wire estimate

* sar1 bit registers and code
* bits 3 to 1 join through a nor3, because five flops leave no single
* counter output for their phases
xcap4 cap4 q3 qn4 ckn vddd 0 sg13g2_nand3_1
xcap5 cap5 q0 q4 ckn vddd 0 sg13g2_nand3_1
xcap6 cap6 qn0 q1 ckn vddd 0 sg13g2_nand3_1
xcap7 cap7 qn1 q2 ckn vddd 0 sg13g2_nand3_1
xcap8 cap8 qn2 q3 ckn vddd 0 sg13g2_nand3_1
xclr1 clr1_n qn3 qn4 vddd 0 sg13g2_nand2_1
xm5 dm5 cmp1n lo lo vddd 0 sg13g2_mux2_1
xm4 dm4 cmp1n lo lo vddd 0 sg13g2_mux2_1
xm3 dm3 cmp1n lo lo vddd 0 sg13g2_mux2_1
xm2 dm2 cmp1n lo lo vddd 0 sg13g2_mux2_1
xm1 dm1 cmp1n lo lo vddd 0 sg13g2_mux2_1
xb5 b5 bit5 cap4 dm5 clr1_n vddd 0 sg13g2_dfrbp_1
xb4 b4 bit4 cap5 dm4 clr1_n vddd 0 sg13g2_dfrbp_1
xb3 b3 bit3 cap6 dm3 clr1_n vddd 0 sg13g2_dfrbp_1
xb2 b2 bit2 cap7 dm2 clr1_n vddd 0 sg13g2_dfrbp_1
xb1 b1 bit1 cap8 dm1 clr1_n vddd 0 sg13g2_dfrbp_1
xc15 c1_5 qn3 qn4 b5 vddd 0 sg13g2_a21oi_1
xc14 c1_4 qn4 hi b4 vddd 0 sg13g2_a21oi_1
xc13 c1_3 b3 q0 qn4 vddd 0 sg13g2_nor3_1
xc12 c1_2 b2 q1 qn4 vddd 0 sg13g2_nor3_1
xc11 c1_1 b1 q2 qn4 vddd 0 sg13g2_nor3_1

* sar1 with the mdac and its bias on the top plates, calibration code 16
* the half step and the mdac shorts stay as in phases 0 to 8
xsar1 vdda 0 vinp vinn vrefp vrefn vcm top1p top1n trkb hold
+ c1_1 c1_2 c1_3 c1_4 c1_5 lo en1 trkt ck1 az cmp1p cmp1n sar1
xbias vdda 0 pd vbn bias
xmdac vdda 0 top1p top1n resp resn vbn hi park lo lo lo lo hi vcm mdac
cwtop1p top1p 0 10f $ wire estimate
cwtop1n top1n 0 10f $ wire estimate
cwresp resp 0 10f $ wire estimate
cwresn resn 0 10f $ wire estimate

.control
set num_threads=1
save v(vdda) v(ck) v(ck1) v(top1p) v(top1n) v(cmp1p)
tran 0.1n 64.5n
let half = 0.5*v(vdda)[0]
let top = v(top1p) - v(top1n)
let common = 0.5*(v(top1p) + v(top1n))

* five decisions a frame, two frames, after the dummy decision of each zero
let kick = 0
let near = 0
let settled = 0
let common_kick = 0
let wrong = 0
let decision = 1
while decision le 10
  let edge = decision + 1 + floor((decision - 1)/5)
  meas tran rising when v(ck1)=$&half rise=$&edge
  let before = rising - 10p
  let window = rising + 0.5n
  meas tran boundary when v(ck)=$&half rise=1 td=$&rising
  let later = min(rising + 1.5n, boundary - 10p)
  meas tran level find top at=$&before
  meas tran highest max top from=$&rising to=$&window
  meas tran lowest min top from=$&rising to=$&window
  meas tran final find top at=$&later
  let capture = boundary - 10p
  meas tran decided find v(cmp1p) at=$&capture
  meas tran common_level find common at=$&before
  meas tran common_highest max common from=$&rising to=$&window
  meas tran common_lowest min common from=$&rising to=$&window
  let step = 1000*max(highest - level, level - lowest)
  let rest = 1000*abs(final - level)
  let common_step = 1000*max(common_highest - common_level, common_level - common_lowest)
  let input = -1000*level
  let kick = max(kick, step)
  let settled = max(settled, rest)
  let common_kick = max(common_kick, common_step)
  let position = decision - 5*floor((decision - 1)/5)
  if abs(input) < 5
    if position > 1
      let near = max(near, step)
    end
  end
  if abs(input) > 0.5
    if (input gt 0) ne (decided gt half)
      let wrong = wrong + 1
    end
  end
  echo "decision $&decision: input $&input mV, kick $&step mV, settled to $&rest mV"
  let decision = decision + 1
end

* near counts the decisions within 5 mV of their threshold, where a kick can
* turn them, after the first of their frame: before the first decision the
* plates are still settling from the start code (by 12 mV at ss_cold), which
* the window would read as kick. settled is read 1.5 ns after the edge, or before the next clock
* edge if that comes first, since the dac may move after it. wrong counts the
* outputs at the capture edge against an input beyond 0.5 mV
echo "kick_mv = $&kick"
echo "kick_near_mv = $&near"
echo "kick_settled_mv = $&settled"
echo "kick_common_mv = $&common_kick"
echo "kick_wrong = $&wrong"
.endc
.end
