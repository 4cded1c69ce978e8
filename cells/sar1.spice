.subckt sar1 VDDA VSSA VINP VINN VREFP VREFN VCM TOPP TOPN TRKB PD
+ C1 C2 C3 C4 C5 DP EN TRKT CK AZ OUTP OUTN
xboot VDDA VSSA VINP VINN TRKB PD BP0 BP1 BP2 BP3 BP4 BP5 BN0 BN1 BN2 BN3 BN4 BN5 bootstrap
xdac VDDA VSSA VREFP VREFN VCM TOPP TOPN BP0 BP1 BP2 BP3 BP4 BP5 BN0 BN1 BN2 BN3 BN4 BN5
+ C1 C2 C3 C4 C5 DP EN TRKT sar1_dac
* the top plates fall as the input rises, so the comparator sees them crossed
xcmp VDDA VSSA TOPN TOPP CK AZ PD VCM OUTP OUTN VALID comparator
.ends sar1
