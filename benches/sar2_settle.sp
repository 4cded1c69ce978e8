sar2 dac settling before comparator 2 fires
* the first sar2 step with its real logic path: c5 leaves the start code from a
* flop and c4 joins through its and gate at the same clock edge, a net step of
* eight units; the top plates are read when the comparator clock rises, and
* again five clocks later as the final value, with the comparator in the same state
.include cells/sar2.spice
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp refp_src 0 1.1
vrefn refn_src 0 0.5
rrefp refp_src vrefp 10
rrefn refn_src vrefn 10
vhi hi_src 0 {vddd}
rhi hi_src hi 100
vlo lo 0 0

* residue source: the mdac with its inputs at the common mode, shorts open
vcm cm_src 0 0.8
rcmp cm_src inp 100
rcmn cm_src inn 100
xbias vdda 0 lo vbn bias
xmdac vdda 0 inp inn resp resn vbn lo lo lo lo lo lo hi cm_src mdac
cwresp resp 0 10f $ wire estimate
cwresn resn 0 10f $ wire estimate

* clock tree as in the sequencer
vclk clk_src 0 pulse(0 {vddd} 1n 100p 100p 1.4625n 3.125n)
rclk clk_src clk 50
xgate clkg clk hi vddd 0 sg13g2_nand2_2
xck ck clkg vddd 0 sg13g2_inv_4
xckn ckn ck vddd 0 sg13g2_inv_4
cwck ck 0 15f $ wire estimate
cwckn ckn 0 15f $ wire estimate
xcap capture hi hi ckn vddd 0 sg13g2_nand3_1
xck2a ck2a ckn hi hi vddd 0 sg13g2_and3_2
xck2 ck2 ck2a vddd 0 sg13g2_buf_4
cwck2 ck2 0 20f $ wire estimate

* bit 5 leaves one at 13.5 ns and returns at 38.5 ns; bit 4 joins and leaves with it
vdec dec_src 0 pwl(0 0 12n 0 12.1n {vddd} 37n {vddd} 37.1n 0)
rdec dec_src dec 500
vclr clr_src 0 pwl(0 0 5n 0 5.1n {vddd})
rclr clr_src clr 500
xg5 g5 d5 capture dec clr vddd 0 sg13g2_dfrbp_1
xg4 g4 d4 capture lo clr vddd 0 sg13g2_dfrbp_1
xq0 q0 qn0 ck dec hi vddd 0 sg13g2_dfrbp_1
xc5 c5 d5 vddd 0 sg13g2_buf_1
xc4 c4 d4 q0 hi vddd 0 sg13g2_and3_1

* tracking ends at 8 ns
vtrk trk_src 0 pwl(0 {vddd} 8n {vddd} 8.1n 0)
rtrk trk_src trk 500

xsar2 vdda 0 vrefp vrefn resp resn topp topn lo lo lo c4 c5 lo trk lo ck2 cmpp cmpn sar2

.control
set num_threads=1
save v(vdda) v(ck2) v(topp) v(topn) v(c5) v(c4)
tran 5p 62n
let half = v(vdda)[0]/2
let vtop = v(topp) - v(topn)
let lsb = 0.3/64

* comparator clock edges after each step
meas tran fire1 when v(ck2)=$&half rise=1 td=13.6n
meas tran fire2 when v(ck2)=$&half rise=1 td=38.6n
meas tran early1 find vtop at=fire1
meas tran early2 find vtop at=fire2
meas tran late1 when v(ck2)=$&half rise=6 td=13.6n
meas tran late2 when v(ck2)=$&half rise=6 td=38.6n
meas tran final1 find vtop at=late1
meas tran final2 find vtop at=late2
meas tran start find vtop at=13.4n
meas tran edge1 when v(c5)=$&half fall=1 td=13n
meas tran edge2 when v(c5)=$&half rise=1 td=38n

let error1 = abs(early1 - final1)/lsb
let error2 = abs(early2 - final2)/lsb
let error_lsb = max(error1, error2)
let window_ns = 1e9*min(fire1 - edge1, fire2 - edge2)
let step_lsb = abs(final1 - start)/lsb
echo "settle_error_lsb = $&error_lsb"
echo "falling_error_lsb = $&error1"
echo "rising_error_lsb = $&error2"
echo "window_ns = $&window_ns"
echo "step_lsb = $&step_lsb"
.endc
.end
