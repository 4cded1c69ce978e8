comparator resolve time at 0.5 mV

.param period=3.125n
.param step=0.5m
.param start=7n
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* zero level
vpd pd 0 0
vcm cmsource 0 0.8
rcm cmsource vcm 100

* zero as in a conversion, with its dummy decision two periods before the
* first one, and ending one period before it
vaz azsource 0 pwl(0 {vddd} {start-period} {vddd} {start-period+100p} 0)
raz azsource az 100

* clock through a standard-cell buffer
vdummy clkdrive clkrun pulse(0 {vddd} {start-2*period} 100p 100p {period/2-100p} 1)
vclk clkrun 0 pulse(0 {vddd} {start} 100p 100p {period/2-100p} {period})
rclk clkdrive clkin 50
xclkbuf clk clkin vddd 0 sg13g2_buf_4

* input sign flips in every reset phase
vinp sourcep 0 pwl(0 {0.8+step/2}
+ {start+0.7*period} {0.8+step/2} {start+0.7*period+100p} {0.8-step/2}
+ {start+1.7*period} {0.8-step/2} {start+1.7*period+100p} {0.8+step/2}
+ {start+2.7*period} {0.8+step/2} {start+2.7*period+100p} {0.8-step/2}
+ {start+3.7*period} {0.8-step/2} {start+3.7*period+100p} {0.8+step/2})
vinn sourcen 0 pwl(0 {0.8-step/2}
+ {start+0.7*period} {0.8-step/2} {start+0.7*period+100p} {0.8+step/2}
+ {start+1.7*period} {0.8+step/2} {start+1.7*period+100p} {0.8-step/2}
+ {start+2.7*period} {0.8-step/2} {start+2.7*period+100p} {0.8+step/2}
+ {start+3.7*period} {0.8+step/2} {start+3.7*period+100p} {0.8-step/2})
rinp sourcep inp 300
rinn sourcen inn 300

* top plate with dac and calibration array
cinp inp 0 1.5p
cinn inn 0 1.5p

xdut vdda 0 inp inn clk az pd vcm outp outn valid comparator
* the operating point leaves the output latch balanced, so it starts low
.ic v(outp)=0 v(outn)={vdd}

* sequencer inputs
xloadp1 nc1 0 outp 0 vddd 0 sg13g2_mux2_1
xloadp2 nc2 0 outp 0 vddd 0 sg13g2_mux2_1
xloadn1 nc3 0 outn 0 vddd 0 sg13g2_mux2_1
xloadn2 nc4 0 outn 0 vddd 0 sg13g2_mux2_1
xloadv nc5 0 valid 0 vddd 0 sg13g2_mux2_1

.control
set num_threads=1
save v(clk) v(outp) v(outn) v(valid) v(inp) v(inn) v(vdda)
tran 5p 23n
let half = v(vdda)[0]/2
let first = 7n

* decisions 3 (positive) and 4 (negative)
let third = first + 2 * 3.125n - 0.3n
let fourth = third + 3.125n
meas tran pos_outp trig v(clk) val=$&half rise=1 td=$&third targ v(outp) val=$&half rise=1 td=$&third
meas tran pos_outn trig v(clk) val=$&half rise=1 td=$&third targ v(outn) val=$&half fall=1 td=$&third
meas tran neg_outp trig v(clk) val=$&half rise=1 td=$&fourth targ v(outp) val=$&half fall=1 td=$&fourth
meas tran neg_outn trig v(clk) val=$&half rise=1 td=$&fourth targ v(outn) val=$&half rise=1 td=$&fourth
let resolve = 1e9 * max(max(pos_outp, pos_outn), max(neg_outp, neg_outn))
echo "resolve_ns = $&resolve"

* outputs late in each evaluation
let wrong = 0
let k = 0
foreach expect 1 0 1 0 1
  let late = first + k * 3.125n + 1.45n
  meas tran level find v(outp) at=$&late
  if abs(level / v(vdda)[0] - $expect) > 0.5
    let wrong = 1
  end
  let k = k + 1
end
echo "wrong = $&wrong"
.endc
.end
