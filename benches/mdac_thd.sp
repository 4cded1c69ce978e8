mdac thd, gain, headroom and settling with its sar2 load
.options reltol=1e-4

* supplies
VCORE vdda 0 dc {vdd}
VSAR2 vdda2 0 dc {vdd}
VREFP refp_src 0 dc 1.1
VREFN refn_src 0 dc 0.5
RREFP refp_src vrefp 10
RREFN refn_src vrefn 10

* logic levels
VHIGH high_src 0 dc {vdd}
VLOW low_src 0 dc 0
RHIGH high_src high 1k
RLOW low_src low 1k

* bias
RPD low pd 1k
XBIAS vdda 0 pd vbn bias

* a 37.5 mv differential step until 300 ns, then a 37.5 mv differential sine at 2 mhz
* the dc values are the ac operating point, with the shorts open
VSTEPP inp_a 0 dc 0.8 ac 0.5 pwl(0 0.81875 300n 0.81875 300.1n 0.8)
VSTEPN inn_a 0 dc 0.8 ac -0.5 pwl(0 0.78125 300n 0.78125 300.1n 0.8)
VSINP inp_b inp_a dc 0 sin(0 18.75m 2meg 300n)
VSINN inn_b inn_a dc 0 sin(0 -18.75m 2meg 300n)
RINP inp_b inp 200
RINN inn_b inn 200

* sar1 top-plate stand-ins
XSAR1P inp 0 cap_cmim w=29.2u l=29.2u
XSAR1N inn 0 cap_cmim w=29.2u l=29.2u
CCMP1P inp 0 23f $ comparator 1 input in reset, 23 ff at tt
CCMP1N inn 0 23f

* mdac at calibration code 16, shorts released at 150 ns
VSHORT short_src 0 dc 0 pulse({vdd} 0 150n 100p 100p 2u 4u)
RSHORT short_src short 1k
* calibration park level
VCMC vcm_src 0 dc 0.8
RCMC vcm_src vcm 100
XMDAC vdda 0 inp inn outp outn vbn short low low low low low high vcm mdac

* sar2 dac tracking
XSAR2 vdda2 0 vrefp vrefn outp outn topp topn low low low low high low high low sar2_dac
CCMP2P topp 0 15f $ comparator 2 input estimate
CCMP2N topn 0 15f $ comparator 2 input estimate

.control
set num_threads=1
set fourgridsize=2048
save v(vdda) v(inp) v(inn) v(outp) v(outn) v(short) v(xmdac.o1p) v(xmdac.o1n) v(xmdac.tail2a) i(vcore)
tran 0.1n 1300n 0 0.1n

* settling from the short
let vout = v(outp) - v(outn)
meas tran t_release when v(short)=0.57 fall=1
meas tran vfinal avg vout from=270n to=295n
let v63 = 0.632*vfinal
meas tran t63 when vout=v63 rise=1 from=150n
let tau_ns = (t63 - t_release)*1e9
echo "tau_ns = $&tau_ns"

* distortion over the last period
fourier 2meg vout
let thd_db = 20*log10(thd11/100)
echo "thd_db = $&thd_db"

* headroom and power over the same period
let cm1 = (v(xmdac.o1p) + v(xmdac.o1n))/2
let cm2 = (v(outp) + v(outn))/2
let tail2 = v(xmdac.tail2a)
let icore = -i(vcore)
meas tran cm1_v avg cm1 from=800n to=1300n
meas tran cm2_v avg cm2 from=800n to=1300n
meas tran tail2_v avg tail2 from=800n to=1300n
meas tran icore_avg avg icore from=800n to=1300n
meas tran supply avg v(vdda) from=800n to=1300n
let drop1_v = supply - cm1_v
let power_uw = supply*icore_avg*1e6
echo "drop1_v = $&drop1_v"
echo "power_uw = $&power_uw"

* small-signal gain with the shorts open
ac lin 1 100k 100k
let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
echo "gain = $&gain"
.endc
.end
