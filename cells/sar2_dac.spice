.subckt sar2_dac VDDA VSSA VREFP VREFN INP INN TOPP TOPN C1 C2 C3 C4 C5 DP TRK SHORT

* track switches
XMTI trkb TRK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMTJ trkb TRK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTPN TOPP TRK INP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ nmos helps only at the low end of the input cm range
XMTPP TOPP trkb INP VDDA sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ pmos carries the track, small against the 4 kohm mdac load
XMTNN TOPN TRK INN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMTNP TOPN trkb INN VDDA sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* top-plate short
XMSI shortb SHORT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSJ shortb SHORT VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSN TOPP SHORT TOPN VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP TOPP shortb TOPN VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bottom-plate drivers
* the pull-downs to vrefn get only 0.64 v of gate drive at 1.14 v. at l = 0.13 um
* they sat near threshold at ss_cold and the msb step was still 5 lsb off when
* comparator 2 fired, so they are 0.4 um long, where the threshold is lower,
* and their width follows the bit weight
XMIc1P c1b C1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIc1N c1b C1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc1PP bpc1 c1b VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc1PN bpc1 c1b VREFN VSSA sg13_lv_nmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc1NP bnc1 C1 VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc1NN bnc1 C1 VREFN VSSA sg13_lv_nmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMIc2P c2b C2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIc2N c2b C2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc2PP bpc2 c2b VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc2PN bpc2 c2b VREFN VSSA sg13_lv_nmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDc2NP bnc2 C2 VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc2NN bnc2 C2 VREFN VSSA sg13_lv_nmos w=1u l=0.4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIc3P c3b C3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIc3N c3b C3 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc3PP bpc3 c3b VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDc3PN bpc3 c3b VREFN VSSA sg13_lv_nmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDc3NP bnc3 C3 VREFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDc3NN bnc3 C3 VREFN VSSA sg13_lv_nmos w=2u l=0.4u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIc4P c4b C4 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIc4N c4b C4 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc4PP bpc4 c4b VREFP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDc4PN bpc4 c4b VREFN VSSA sg13_lv_nmos w=4u l=0.4u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMDc4NP bnc4 C4 VREFP VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDc4NN bnc4 C4 VREFN VSSA sg13_lv_nmos w=4u l=0.4u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMIc5P c5b C5 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIc5N c5b C5 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDc5PP bpc5 c5b VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMDc5PN bpc5 c5b VREFN VSSA sg13_lv_nmos w=8u l=0.4u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XMDc5NP bnc5 C5 VREFP VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMDc5NN bnc5 C5 VREFN VSSA sg13_lv_nmos w=8u l=0.4u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u
XMIdpP dpb DP VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIdpN dpb DP VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDdpPP bpdp dpb VREFP VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDdpPN bpdp dpb VREFN VSSA sg13_lv_nmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* capacitor arrays
XCpc1_0 TOPP bpc1 cap_cmim w=1.6u l=1.6u $ 4.1 ff unit
XCpc2_0 TOPP bpc2 cap_cmim w=1.6u l=1.6u
XCpc2_1 TOPP bpc2 cap_cmim w=1.6u l=1.6u
XCpc3_0 TOPP bpc3 cap_cmim w=1.6u l=1.6u
XCpc3_1 TOPP bpc3 cap_cmim w=1.6u l=1.6u
XCpc3_2 TOPP bpc3 cap_cmim w=1.6u l=1.6u
XCpc3_3 TOPP bpc3 cap_cmim w=1.6u l=1.6u
XCpc4_0 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc4_1 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc4_2 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc4_3 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc4_4 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc4_5 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc4_6 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc4_7 TOPP bpc4 cap_cmim w=1.6u l=1.6u
XCpc5_0 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_1 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_2 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_3 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_4 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_5 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_6 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_7 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_8 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_9 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_10 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_11 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_12 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_13 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_14 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpc5_15 TOPP bpc5 cap_cmim w=1.6u l=1.6u
XCpdp TOPP bpdp cap_cmim w=1.6u l=1.6u
XCpatt TOPP VSSA cap_cmim w=15.43u l=15.43u $ attenuation, k2 = 0.25 including the comparator and switch loads
XCnc1_0 TOPN bnc1 cap_cmim w=1.6u l=1.6u
XCnc2_0 TOPN bnc2 cap_cmim w=1.6u l=1.6u
XCnc2_1 TOPN bnc2 cap_cmim w=1.6u l=1.6u
XCnc3_0 TOPN bnc3 cap_cmim w=1.6u l=1.6u
XCnc3_1 TOPN bnc3 cap_cmim w=1.6u l=1.6u
XCnc3_2 TOPN bnc3 cap_cmim w=1.6u l=1.6u
XCnc3_3 TOPN bnc3 cap_cmim w=1.6u l=1.6u
XCnc4_0 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc4_1 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc4_2 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc4_3 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc4_4 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc4_5 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc4_6 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc4_7 TOPN bnc4 cap_cmim w=1.6u l=1.6u
XCnc5_0 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_1 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_2 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_3 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_4 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_5 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_6 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_7 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_8 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_9 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_10 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_11 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_12 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_13 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_14 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCnc5_15 TOPN bnc5 cap_cmim w=1.6u l=1.6u
XCndp TOPN VREFP cap_cmim w=1.6u l=1.6u $ n-side dummy held on vrefp
XCnatt TOPN VSSA cap_cmim w=15.43u l=15.43u
CWP TOPP VSSA 10f $ wire estimate, top-plate route over the array
CWN TOPN VSSA 10f $ wire estimate, top-plate route over the array
.ends sar2_dac
