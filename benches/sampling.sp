sar1 sampling and dac settling

.param fin=2meg
.param tpeak=17.2n
.option method=gear reltol=1e-4

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* input at its positive peak at the end of tracking
vsrcp sourcep 0 sin(0.8 0.3 {fin} 0 0 {90-360*fin*tpeak})
vsrcn sourcen 0 sin(0.8 -0.3 {fin} 0 0 {90-360*fin*tpeak})
rsrcp sourcep vinp 50
rsrcn sourcen vinn 50

* references
vrefp refpsource 0 1.1
vrefn refnsource 0 0.5
vcm cmsource 0 0.8
rrefp refpsource vrefp 10
rrefn refnsource vrefn 10
rcm cmsource vcm 100

* sequencer outputs
vtrk trksource 0 pwl(0 0 5.2n 0 5.3n {vddd} 18n {vddd} 18.1n 0)
vtrkt trktsource 0 pwl(0 {vddd} 2n {vddd} 2.1n 0 5.2n 0 5.3n {vddd} 17.7n {vddd} 17.8n 0)
ven ensource 0 pwl(0 {vddd} 5n {vddd} 5.1n 0 18.4n 0 18.5n {vddd})
vc5 c5source 0 pwl(0 0 18.2n 0 18.3n {vddd} 22n {vddd} 22.1n 0)
vc4 c4source 0 pwl(0 0 22n 0 22.1n {vddd})
vaz azsource 0 pwl(0 0 6.8n 0 6.9n {vddd} 16.1n {vddd} 16.2n 0)
vpd pdsource 0 0
rtrk trksource trk 100
rtrkt trktsource trkt 100
ren ensource en 100
rc5 c5source c5 100
rc4 c4source c4 100
raz azsource az 100
rpd pdsource pd 100

xboot vdda 0 vinp vinn trk pd bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5 bootstrap
xdac vdda 0 vrefp vrefn vcm topp topn bp0 bp1 bp2 bp3 bp4 bp5 bn0 bn1 bn2 bn3 bn4 bn5
+ 0 0 0 c4 c5 0 en trkt sar1_dac

* comparator in reset, zeroed from the middle of phase 0 to the middle of phase 3
xcomp vdda 0 topn topp 0 az pd vcm outp outn valid comparator

* mdac input and calibration array at mid code
cloadp topp 0 180f
cloadn topn 0 180f

.control
set num_threads=1
save v(vdda) v(vinp) v(vinn) v(topp) v(topn) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5)
+ v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(xboot.gatep) v(xboot.gaten)
+ v(xboot.boostp) v(xboot.boostn) v(xboot.basep) v(xboot.basen) v(xboot.controlp) v(xboot.controln)
tran 5p 40n

* gate overdrive of every device on the boosted nodes
let vgs = 0
foreach side p n
  let vgs = max(vgs, vecmax(v(xboot.gate$side) - v(vin$side)))
  let vgs = max(vgs, vecmax(v(xboot.gate$side) - v(xboot.base$side)))
  let vgs = max(vgs, vecmax(v(xboot.boost$side) - v(xboot.control$side)))
  let vgs = max(vgs, vecmax(v(xboot.boost$side) - v(xboot.gate$side)))
  foreach index 0 1 2 3 4 5
    let vgs = max(vgs, vecmax(v(xboot.gate$side) - v(b$side$index)))
  end
end
let excess = vgs - v(vdda)[0]
echo "vgs_max_v = $&vgs"
echo "vgs_over_vdda_v = $&excess"

linearize v(vinp) v(vinn) v(topp) v(topn) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5)
+ v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5)

* bottom plates after 12 ns of tracking
let sample = floor(17.2n / 5p)
let track = 0
foreach side p n
  foreach index 0 1 2 3 4 5
    let track = max(track, abs(v(b$side$index)[$&sample] - v(vin$side)[$&sample]))
  end
end
let track = 1000 * track
echo "track_error_mv = $&track"

* top plates 1.5 ns after the msb decision
let early = floor((22.05n + 1.5n) / 5p)
let final = floor(39.9n / 5p)
let difference = v(topp) - v(topn)
let settle = 1000 * abs(difference[$&early] - difference[$&final])
echo "settle_error_mv = $&settle"
.endc
.end
