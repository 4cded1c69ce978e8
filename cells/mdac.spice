.subckt mdac VDDA VSSA INP INN OUTP OUTN VBN SHORT PARK CAL0 CAL1 CAL2 CAL3 CAL4 VCM

* stage 1
XM1A o1n INP tail1 VSSA sg13_lv_nmos w=9.5u l=1.5u ng=1 ad=3.23p as=3.23p pd=19.68u ps=19.68u $ widened with the seventh tail unit, for the gain that the lower k of the unit array needs
XM1B o1p INN tail1 VSSA sg13_lv_nmos w=9.5u l=1.5u ng=1 ad=3.23p as=3.23p pd=19.68u ps=19.68u
* the loads drop about 0.4 v at tt rather than 0.2 v, because with 0.2 v the pair sits so deep in moderate inversion that thd at ss_cold is near -45 db
XRL1A VDDA o1n VSSA rppd w=2u l=45.4u b=0 $ 5.9 kohm, a shorter load than the seventh tail unit alone would need, because a larger drop compresses the pair at ff_hot
XRL1B VDDA o1p VSSA rppd w=2u l=45.4u b=0
* each tail is a long device over a short one. the short one has the higher vt and cuts the power-down leakage about eight times at ff_hot, where vbn is at vssa but the pairs still conduct
XMT1 tail1 VBN tail1s VSSA sg13_lv_nmos w=6u l=1u ng=1 m=7 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ seven bias units, 140 ua, for the gain
XMT1S tail1s VBN VSSA VSSA sg13_lv_nmos w=6u l=0.2u ng=1 m=7 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* stage 2
XM2A OUTP o1n tail2a VSSA sg13_lv_nmos w=34u l=0.13u ng=1 ad=11.56p as=11.56p pd=68.68u ps=68.68u $ minimum l for the highest vt, so the drain keeps its saturation margin at ff_hot; wider pairs gave worse thd at ss_cold
XM2B OUTN o1p tail2b VSSA sg13_lv_nmos w=34u l=0.13u ng=1 ad=11.56p as=11.56p pd=68.68u ps=68.68u
XRS2 tail2a tail2b VSSA rppd w=2u l=14.2u b=0 $ sets the stage gain to about 2.0
XRL2A VDDA OUTP VSSA rppd w=2u l=27.5u b=0 $ 3.6 kohm, shortened for the sixth tail unit, so the output cm stays above 0.65 v at ss_hot and ff_hot
XRL2B VDDA OUTN VSSA rppd w=2u l=27.5u b=0
XMT2A tail2a VBN tail2as VSSA sg13_lv_nmos w=6u l=1u ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ split tails, so no dc current flows in the degeneration resistor; six units a side, because more current through the same degeneration keeps thd at ss_cold
XMT2AS tail2as VBN VSSA VSSA sg13_lv_nmos w=6u l=0.2u ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMT2B tail2b VBN tail2bs VSSA sg13_lv_nmos w=6u l=1u ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMT2BS tail2bs VBN VSSA VSSA sg13_lv_nmos w=6u l=0.2u ng=1 m=6 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* output shorts
XMSI shortb SHORT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSJ shortb SHORT VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1 o1p shortb o1n VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pmos only, the stage-1 cm is too high for an nmos switch
XMS2P OUTP shortb OUTN VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS2N OUTP SHORT OUTN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* calibration array. every unit has its own park switch and the same bottom-plate
* wiring, so the parasitic of a bit scales with its unit count and the steps stay binary
XUP0_0 INP calb0 VCM VDDA mdac_unit
XUP1_0 INP calb1 VCM VDDA mdac_unit
XUP1_1 INP calb1 VCM VDDA mdac_unit
XUP2_0 INP calb2 VCM VDDA mdac_unit
XUP2_1 INP calb2 VCM VDDA mdac_unit
XUP2_2 INP calb2 VCM VDDA mdac_unit
XUP2_3 INP calb2 VCM VDDA mdac_unit
XUP3_0 INP calb3 VCM VDDA mdac_unit
XUP3_1 INP calb3 VCM VDDA mdac_unit
XUP3_2 INP calb3 VCM VDDA mdac_unit
XUP3_3 INP calb3 VCM VDDA mdac_unit
XUP3_4 INP calb3 VCM VDDA mdac_unit
XUP3_5 INP calb3 VCM VDDA mdac_unit
XUP3_6 INP calb3 VCM VDDA mdac_unit
XUP3_7 INP calb3 VCM VDDA mdac_unit
XUP4_0 INP calb4 VCM VDDA mdac_unit
XUP4_1 INP calb4 VCM VDDA mdac_unit
XUP4_2 INP calb4 VCM VDDA mdac_unit
XUP4_3 INP calb4 VCM VDDA mdac_unit
XUP4_4 INP calb4 VCM VDDA mdac_unit
XUP4_5 INP calb4 VCM VDDA mdac_unit
XUP4_6 INP calb4 VCM VDDA mdac_unit
XUP4_7 INP calb4 VCM VDDA mdac_unit
XUP4_8 INP calb4 VCM VDDA mdac_unit
XUP4_9 INP calb4 VCM VDDA mdac_unit
XUP4_10 INP calb4 VCM VDDA mdac_unit
XUP4_11 INP calb4 VCM VDDA mdac_unit
XUP4_12 INP calb4 VCM VDDA mdac_unit
XUP4_13 INP calb4 VCM VDDA mdac_unit
XUP4_14 INP calb4 VCM VDDA mdac_unit
XUP4_15 INP calb4 VCM VDDA mdac_unit
XUN0_0 INN calb0 VCM VDDA mdac_unit
XUN1_0 INN calb1 VCM VDDA mdac_unit
XUN1_1 INN calb1 VCM VDDA mdac_unit
XUN2_0 INN calb2 VCM VDDA mdac_unit
XUN2_1 INN calb2 VCM VDDA mdac_unit
XUN2_2 INN calb2 VCM VDDA mdac_unit
XUN2_3 INN calb2 VCM VDDA mdac_unit
XUN3_0 INN calb3 VCM VDDA mdac_unit
XUN3_1 INN calb3 VCM VDDA mdac_unit
XUN3_2 INN calb3 VCM VDDA mdac_unit
XUN3_3 INN calb3 VCM VDDA mdac_unit
XUN3_4 INN calb3 VCM VDDA mdac_unit
XUN3_5 INN calb3 VCM VDDA mdac_unit
XUN3_6 INN calb3 VCM VDDA mdac_unit
XUN3_7 INN calb3 VCM VDDA mdac_unit
XUN4_0 INN calb4 VCM VDDA mdac_unit
XUN4_1 INN calb4 VCM VDDA mdac_unit
XUN4_2 INN calb4 VCM VDDA mdac_unit
XUN4_3 INN calb4 VCM VDDA mdac_unit
XUN4_4 INN calb4 VCM VDDA mdac_unit
XUN4_5 INN calb4 VCM VDDA mdac_unit
XUN4_6 INN calb4 VCM VDDA mdac_unit
XUN4_7 INN calb4 VCM VDDA mdac_unit
XUN4_8 INN calb4 VCM VDDA mdac_unit
XUN4_9 INN calb4 VCM VDDA mdac_unit
XUN4_10 INN calb4 VCM VDDA mdac_unit
XUN4_11 INN calb4 VCM VDDA mdac_unit
XUN4_12 INN calb4 VCM VDDA mdac_unit
XUN4_13 INN calb4 VCM VDDA mdac_unit
XUN4_14 INN calb4 VCM VDDA mdac_unit
XUN4_15 INN calb4 VCM VDDA mdac_unit
* park gates. an off unit floats during the conversion and is parked to vcm
* while PARK is high (phases 0 to 2 of a tracking frame), so it starts every
* conversion with no charge on it; PARK ends a phase before the top plates are
* released, so no unit can still be parked when the bottom plates move
XMTI parkn PARK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the sequencer's park line
XMTJ parkn PARK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTK parkd parkn VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the five nor inputs
XMTL parkd parkn VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCI0 calm0 CAL0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pmos widened for the longer gate lines of bits 2 to 4
XMCK0 calb0 parkd calm0 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCJ0 calb0 CAL0 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL0 calb0 parkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI1 calm1 CAL1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCK1 calb1 parkd calm1 VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMCJ1 calb1 CAL1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL1 calb1 parkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI2 calm2 CAL2 VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCK2 calb2 parkd calm2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMCJ2 calb2 CAL2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL2 calb2 parkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI3 calm3 CAL3 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCK3 calb3 parkd calm3 VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCJ3 calb3 CAL3 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL3 calb3 parkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCI4 calm4 CAL4 VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCK4 calb4 parkd calm4 VDDA sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCJ4 calb4 CAL4 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMCL4 calb4 parkd VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends mdac

.subckt mdac_unit TOP GATE VCM VDDA
XC TOP bottom cap_cmim w=3.1u l=3.1u $ 14.9 ff, a range g(0)/g(31) of about 1.27 with 2.5 ff of parasitic a unit
XM bottom GATE VCM VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ narrow for a small drain, parks 15 ff well within two phases
.ends mdac_unit
