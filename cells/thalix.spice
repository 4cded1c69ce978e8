.subckt thalix VDDA VSSA VDDD VSSD VINP VINN VCM VREF1P VREF1N VREF2P VREF2N CLK PD
+ CAL0 CAL1 CAL2 CAL3 CAL4 FORCE FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 HOLD
+ D1_0 D1_1 D1_2 D1_3 D1_4 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 STB

xseq VDDD VSSD CLK PD FORCE FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 HOLD
+ CAL0 CAL1 CAL2 CAL3 CAL4 cmp1n cmp2n ck1 ck2
+ c1_1 c1_2 c1_3 c1_4 c1_5 dp1 en1 trkt trkb short cal0r cal1r cal2r cal3r cal4r
+ c2_1 c2_2 c2_3 c2_4 c2_5 dp2 trk2 sht2 D1_0 D1_1 D1_2 D1_3 D1_4
+ D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 STB park az sequencer

xsar1 VDDA VSSA VINP VINN VREF1P VREF1N VCM top1p top1n trkb PD
+ c1_1 c1_2 c1_3 c1_4 c1_5 dp1 en1 trkt ck1 az cmp1p cmp1n sar1

xbias VDDA VSSA PD vbn bias

* the residue comes out inverted (top plates fall as the input rises), and sar2 keeps that sign
xmdac VDDA VSSA top1p top1n resp resn vbn short park cal0r cal1r cal2r cal3r cal4r VCM mdac

xsar2 VDDA VSSA VREF2P VREF2N resp resn top2p top2n
+ c2_1 c2_2 c2_3 c2_4 c2_5 dp2 trk2 sht2 ck2 cmp2p cmp2n sar2

* wire estimates, top-plate route from sar1 to the mdac and residue nets to sar2
cwtop1p top1p VSSA 10f
cwtop1n top1n VSSA 10f
cwresp resp VSSA 10f
cwresn resn VSSA 10f
.ends thalix
