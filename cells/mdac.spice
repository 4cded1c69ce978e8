.subckt mdac VDDA VSSA INP INN OUTP OUTN VBN SHORT TRK CAL0 CAL1 CAL2 CAL3 CAL4 VCM

* stage 1
XM1A o1n INP tail1 VSSA sg13_lv_nmos w=7u l=1.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u $ w*l of 10.5 um2 for about 1.7 mv of pair offset sigma, w/l sets the gain of 2.3
XM1B o1p INN tail1 VSSA sg13_lv_nmos w=7u l=1.5u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u
* the loads drop 0.36 v at tt rather than 0.2 v, because with 0.2 v the pair sits so deep in moderate inversion that thd at ss_cold is near -45 db
XRL1A VDDA o1n VSSA rppd w=2u l=47u b=0 $ 6.1 kohm
XRL1B VDDA o1p VSSA rppd w=2u l=47u b=0
* each tail is a long device over a short one. the short one has the higher vt and cuts the power-down leakage about eight times at ff_hot, where vbn is at vssa but the pairs still conduct
XMT1 tail1 VBN tail1s VSSA sg13_lv_nmos w=6u l=1u ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ six bias units, 120 ua
XMT1S tail1s VBN VSSA VSSA sg13_lv_nmos w=6u l=0.2u ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* stage 2
XM2A OUTP o1n tail2a VSSA sg13_lv_nmos w=35u l=0.13u ng=1 ad=11.9p as=11.9p pd=70.68u ps=70.68u $ minimum l for the highest vt, so the drain keeps its saturation margin at ff_hot
XM2B OUTN o1p tail2b VSSA sg13_lv_nmos w=35u l=0.13u ng=1 ad=11.9p as=11.9p pd=70.68u ps=70.68u
XRS2 tail2a tail2b VSSA rppd w=2u l=14.2u b=0 $ sets the stage gain to 2.1
XRL2A VDDA OUTP VSSA rppd w=2u l=31u b=0 $ 4.1 kohm, output cm stays above 0.65 v at ss_hot and ff_hot
XRL2B VDDA OUTN VSSA rppd w=2u l=31u b=0
XMT2A tail2a VBN tail2as VSSA sg13_lv_nmos w=6u l=1u ng=1 m=5 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ split tails, so no dc current flows in the degeneration resistor
XMT2AS tail2as VBN VSSA VSSA sg13_lv_nmos w=6u l=0.2u ng=1 m=5 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMT2B tail2b VBN tail2bs VSSA sg13_lv_nmos w=6u l=1u ng=1 m=5 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMT2BS tail2bs VBN VSSA VSSA sg13_lv_nmos w=6u l=0.2u ng=1 m=5 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* output shorts
XMSI shortb SHORT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSJ shortb SHORT VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1 o1p shortb o1n VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pmos only, the stage-1 cm is too high for an nmos switch
XMS2P OUTP shortb OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS2N OUTP SHORT OUTN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* calibration array
XCCP0_0 INP calp0 cap_cmim w=2.72u l=2.72u $ 11.5 ff unit, about 0.7% of gain a code
XCCP1_0 INP calp1 cap_cmim w=2.72u l=2.72u
XCCP1_1 INP calp1 cap_cmim w=2.72u l=2.72u
XCCP2_0 INP calp2 cap_cmim w=2.72u l=2.72u
XCCP2_1 INP calp2 cap_cmim w=2.72u l=2.72u
XCCP2_2 INP calp2 cap_cmim w=2.72u l=2.72u
XCCP2_3 INP calp2 cap_cmim w=2.72u l=2.72u
XCCP3_0 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP3_1 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP3_2 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP3_3 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP3_4 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP3_5 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP3_6 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP3_7 INP calp3 cap_cmim w=2.72u l=2.72u
XCCP4_0 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_1 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_2 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_3 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_4 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_5 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_6 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_7 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_8 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_9 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_10 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_11 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_12 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_13 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_14 INP calp4 cap_cmim w=2.72u l=2.72u
XCCP4_15 INP calp4 cap_cmim w=2.72u l=2.72u
XCCN0_0 INN caln0 cap_cmim w=2.72u l=2.72u
XCCN1_0 INN caln1 cap_cmim w=2.72u l=2.72u
XCCN1_1 INN caln1 cap_cmim w=2.72u l=2.72u
XCCN2_0 INN caln2 cap_cmim w=2.72u l=2.72u
XCCN2_1 INN caln2 cap_cmim w=2.72u l=2.72u
XCCN2_2 INN caln2 cap_cmim w=2.72u l=2.72u
XCCN2_3 INN caln2 cap_cmim w=2.72u l=2.72u
XCCN3_0 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN3_1 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN3_2 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN3_3 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN3_4 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN3_5 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN3_6 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN3_7 INN caln3 cap_cmim w=2.72u l=2.72u
XCCN4_0 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_1 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_2 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_3 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_4 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_5 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_6 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_7 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_8 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_9 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_10 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_11 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_12 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_13 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_14 INN caln4 cap_cmim w=2.72u l=2.72u
XCCN4_15 INN caln4 cap_cmim w=2.72u l=2.72u
* an off bottom plate follows the top plate, so it is parked near vcm; a switch to
* vssa let it fall below ground on the low side and leak charge through the off nmos.
* an off unit is also parked while the top plates track (TRK high): left floating
* through power-down its plate rose above vdda and its park switch lost charge at the
* input peaks, so now every conversion starts it at vcm with no charge on it
XMTI trkn TRK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the sequencer's track line
XMTJ trkn TRK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTK trkd trkn VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the five nor inputs
XMTL trkd trkn VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCI0 calm0 CAL0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pmos widened for the larger park switches of bits 2 to 4
XMCK0 calb0 trkd calm0 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCJ0 calb0 CAL0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL0 calb0 trkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI1 calm1 CAL1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCK1 calb1 trkd calm1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCJ1 calb1 CAL1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL1 calb1 trkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI2 calm2 CAL2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCK2 calb2 trkd calm2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCJ2 calb2 CAL2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL2 calb2 trkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI3 calm3 CAL3 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCK3 calb3 trkd calm3 VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCJ3 calb3 CAL3 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL3 calb3 trkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI4 calm4 CAL4 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ the park switch is off about 0.2 ns after tracking ends, 0.16 ns before the sar1 bottom plates move at tt
XMCK4 calb4 trkd calm4 VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCJ4 calb4 CAL4 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL4 calb4 trkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCP0 calp0 calb0 VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pmos, 0.8 v of drive from vcm; width follows the bit weight
XMCP1 calp1 calb1 VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCP2 calp2 calb2 VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCP3 calp3 calb3 VCM VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMCP4 calp4 calb4 VCM VDDA sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.7u ps=32.7u
XMCN0 caln0 calb0 VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCN1 caln1 calb1 VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCN2 caln2 calb2 VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCN3 caln3 calb3 VCM VDDA sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMCN4 caln4 calb4 VCM VDDA sg13_lv_pmos w=16u l=0.13u ng=1 ad=5.44p as=5.44p pd=32.7u ps=32.7u

* wire estimates
CWIP INP VSSA 5f $ wire estimate, top plate to the pair
CWIN INN VSSA 5f $ wire estimate, top plate to the pair
CW1P o1p VSSA 5f $ wire estimate
CW1N o1n VSSA 5f $ wire estimate
CWOP OUTP VSSA 10f $ wire estimate, route to the sar2 track switches
CWON OUTN VSSA 10f $ wire estimate, route to the sar2 track switches
.ends mdac
