comparator resolve time at 0.5 mV

.param period=3.125n
.param step=0.5m
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock through a standard-cell buffer
vclk clkdrive 0 pulse(0 {vddd} 1n 100p 100p {period/2-100p} {period})
rclk clkdrive clkin 50
xclkbuf clk clkin vddd 0 sg13g2_buf_4

* input sign flips in every reset phase
vinp sourcep 0 pwl(0 {0.8+step/2} 3.344n {0.8+step/2} 3.444n {0.8-step/2}
+ 6.469n {0.8-step/2} 6.569n {0.8+step/2} 9.594n {0.8+step/2} 9.694n {0.8-step/2}
+ 12.72n {0.8-step/2} 12.82n {0.8+step/2})
vinn sourcen 0 pwl(0 {0.8-step/2} 3.344n {0.8-step/2} 3.444n {0.8+step/2}
+ 6.469n {0.8+step/2} 6.569n {0.8-step/2} 9.594n {0.8-step/2} 9.694n {0.8+step/2}
+ 12.72n {0.8+step/2} 12.82n {0.8-step/2})
rinp sourcep inp 300
rinn sourcen inn 300

* top plate with dac and calibration array
cinp inp 0 1.5p
cinn inn 0 1.5p

xdut vdda 0 inp inn clk outp outn valid comparator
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
tran 2p 16n
let half = v(vdda)[0]/2

* decisions 3 (positive) and 4 (negative)
let third = 1n + 2 * 3.125n - 0.3n
let fourth = third + 3.125n
meas tran pos_outp trig v(clk) val=$&half rise=1 td=$&third targ v(outp) val=$&half rise=1 td=$&third
meas tran pos_outn trig v(clk) val=$&half rise=1 td=$&third targ v(outn) val=$&half fall=1 td=$&third
meas tran neg_outp trig v(clk) val=$&half rise=1 td=$&fourth targ v(outp) val=$&half fall=1 td=$&fourth
meas tran neg_outn trig v(clk) val=$&half rise=1 td=$&fourth targ v(outn) val=$&half rise=1 td=$&fourth
let resolve = 1e9 * max(max(pos_outp, pos_outn), max(neg_outp, neg_outn))
echo "resolve_ns = $&resolve"

* outputs late in each evaluation
linearize v(outp) v(vdda)
let wrong = 0
let k = 0
foreach expect 1 0 1 0 1
  let late = floor((1n + k * 3.125n + 1.45n) / 2p)
  let level = v(outp)[$&late] / v(vdda)[0]
  if abs(level - $expect) > 0.5
    let wrong = 1
  end
  let k = k + 1
end
echo "wrong = $&wrong"
.endc
.end
