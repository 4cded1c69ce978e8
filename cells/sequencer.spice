.subckt sequencer VDDD VSSD CLK PD FORCE FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 HOLD
+ CALIN0 CALIN1 CALIN2 CALIN3 CALIN4 CMP1N CMP2N CK1 CK2
+ C1_1 C1_2 C1_3 C1_4 C1_5 DP1 EN1 TRKT TRKB SHORT CAL0 CAL1 CAL2 CAL3 CAL4
+ C2_1 C2_2 C2_3 C2_4 C2_5 DP2 TRK2 SHT2 D1_0 D1_1 D1_2 D1_3 D1_4
+ D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 STB PARK AZ

* clock gate, first gate on CLK
xpdb pdb PD VDDD VSSD sg13g2_inv_1
xgate clkg CLK pdb VDDD VSSD sg13g2_nand2_2
xck ck clkg VDDD VSSD sg13g2_inv_4
xckn ckn ck VDDD VSSD sg13g2_inv_4
* wire estimates of the two clock nets
cwck ck VSSD 15f
cwckn ckn VSSD 15f

* release synchroniser
xsync1 sync1 sync1_n ck VDDD pdb VDDD VSSD sg13g2_dfrbp_1
xsync2 run run_n ck sync1 pdb VDDD VSSD sg13g2_dfrbp_1

* johnson counter
* d1 is the majority of q0, q1 and not q4, which leaves the legal cycle alone
* and pulls every illegal state into it within 13 clocks, because nothing but
* PD resets the counter and the supplies may come up with PD low
xq0 q0 qn0 ck qn7 run VDDD VSSD sg13g2_dfrbp_1
xq1 q1 qn1 ck d1 run VDDD VSSD sg13g2_dfrbp_1
xq2 q2 qn2 ck q1 run VDDD VSSD sg13g2_dfrbp_1
xq3 q3 qn3 ck q2 run VDDD VSSD sg13g2_dfrbp_1
xq4 q4 qn4 ck q3 run VDDD VSSD sg13g2_dfrbp_1
xq5 q5 qn5 ck q4 run VDDD VSSD sg13g2_dfrbp_1
xq6 q6 qn6 ck q5 run VDDD VSSD sg13g2_dfrbp_1
xq7 q7 qn7 ck q6 run VDDD VSSD sg13g2_dfrbp_1
xmaj_or majo q0 q1 qn4 VDDD VSSD sg13g2_o21ai_1
xmaj_and maja q0 q1 VDDD VSSD sg13g2_nand2_1
xmaj d1 maja majo VDDD VSSD sg13g2_nand2_1

* phase windows for the frame and holding latches
xph9 ph9 qn0 q1 VDDD VSSD sg13g2_and2_1
xph15 ph15 qn6 q7 VDDD VSSD sg13g2_and2_1

* capture clocks, rising at the end of their phase
* a latch opened by ck within the next phase would glitch open at its far edge,
* because ck rises before the counter moves, so the bits are flops
xcap0 cap0 qn7 qn0 ckn VDDD VSSD sg13g2_nand3_1
xcap1 cap1 q0 qn1 ckn VDDD VSSD sg13g2_nand3_1
xcap2 cap2 q1 qn2 ckn VDDD VSSD sg13g2_nand3_1
xcap3 cap3 q2 qn3 ckn VDDD VSSD sg13g2_nand3_1
xcap4 cap4 q3 qn4 ckn VDDD VSSD sg13g2_nand3_1
xcap5 cap5 q4 qn5 ckn VDDD VSSD sg13g2_nand3_1
xcap6 cap6 q5 qn6 ckn VDDD VSSD sg13g2_nand3_1
xcap7 cap7 q6 qn7 ckn VDDD VSSD sg13g2_nand3_1
xcap8 cap8 q7 q0 ckn VDDD VSSD sg13g2_nand3_1

* frame latches, open through phase 15
xforce forcer forcer_n FORCE ph15 pdb VDDD VSSD sg13g2_dlhr_1
xhold holdr holdr_n HOLD ph15 pdb VDDD VSSD sg13g2_dlhr_1
xfc0 fc0 fcn0 FCODE0 ph15 pdb VDDD VSSD sg13g2_dlhr_1
xfc1 fc1 fcn1 FCODE1 ph15 pdb VDDD VSSD sg13g2_dlhr_1
xfc2 fc2 fcn2 FCODE2 ph15 pdb VDDD VSSD sg13g2_dlhr_1
xfc3 fc3 fcn3 FCODE3 ph15 pdb VDDD VSSD sg13g2_dlhr_1
xfc4 fc4 fcn4 FCODE4 ph15 pdb VDDD VSSD sg13g2_dlhr_1
* the calibration code is not cleared by PD
xcal0 CAL0 CALIN0 ph15 VDDD VSSD sg13g2_dlhq_1
xcal1 CAL1 CALIN1 ph15 VDDD VSSD sg13g2_dlhq_1
xcal2 CAL2 CALIN2 ph15 VDDD VSSD sg13g2_dlhq_1
xcal3 CAL3 CALIN3 ph15 VDDD VSSD sg13g2_dlhq_1
xcal4 CAL4 CALIN4 ph15 VDDD VSSD sg13g2_dlhq_1

* sampling switches
xtrkt TRKT q3 q7 holdr PD VDDD VSSD sg13g2_nor4_1
xtrkb TRKB TRKT VDDD VSSD sg13g2_dlygate4sd1_1
xen EN1 TRKT TRKB VDDD VSSD sg13g2_nor2_1

* calibration park, phases 0 to 2 of a tracking frame; it ends a whole phase
* before TRKT, so no off unit is still parked when the top plates are released
xpark PARK q2 q7 holdr PD VDDD VSSD sg13g2_nor4_1

* comparator 1 zero, the park line half a phase later: it ends at the middle of
* phase 3, one comparator clock period after the reset that the dummy decision
* of phase 2 starts, and before TRKT falls
xaz AZ azn ckn PARK pdb VDDD VSSD sg13g2_dfrbp_1

* sar1 comparator clock, second half of phases 4 to 8, and of phase 2 while
* the comparator zeroes, so that its zero replays the preamplifier reset of a
* decision
xck1d ck1d q0 q3 q1 qn2 VDDD VSSD sg13g2_a22oi_1
xck1a ck1a ck1d ck VDDD VSSD sg13g2_nor2_2
xck1 CK1 ck1a VDDD VSSD sg13g2_buf_4
cwck1 CK1 VSSD 20f

* sar1 bit registers, cleared while tracking, so Q low means the bit is one
xclr1 clr1_n qn3 qn7 VDDD VSSD sg13g2_nand2_1
xm5 dm5 CMP1N fcn4 forcer VDDD VSSD sg13g2_mux2_1
xm4 dm4 CMP1N fcn3 forcer VDDD VSSD sg13g2_mux2_1
xm3 dm3 CMP1N fcn2 forcer VDDD VSSD sg13g2_mux2_1
xm2 dm2 CMP1N fcn1 forcer VDDD VSSD sg13g2_mux2_1
xm1 dm1 CMP1N fcn0 forcer VDDD VSSD sg13g2_mux2_1
xb5 b5 bit5 cap4 dm5 clr1_n VDDD VSSD sg13g2_dfrbp_1
xb4 b4 bit4 cap5 dm4 clr1_n VDDD VSSD sg13g2_dfrbp_1
xb3 b3 bit3 cap6 dm3 clr1_n VDDD VSSD sg13g2_dfrbp_1
xb2 b2 bit2 cap7 dm2 clr1_n VDDD VSSD sg13g2_dfrbp_1
xb1 b1 bit1 cap8 dm1 clr1_n VDDD VSSD sg13g2_dfrbp_1

* sar1 dac code, each bit joins at its own phase and stays to the end of the frame
xc15 C1_5 qn3 qn7 b5 VDDD VSSD sg13g2_a21oi_1
xc14 C1_4 qn4 qn7 b4 VDDD VSSD sg13g2_a21oi_1
xc13 C1_3 qn5 qn7 b3 VDDD VSSD sg13g2_a21oi_1
xc12 C1_2 qn6 qn7 b2 VDDD VSSD sg13g2_a21oi_1
xc11 C1_1 b1 q7 VDDD VSSD sg13g2_nor2b_1
* half step in phases 9 to 15 centres the residue
xdp1 DP1 q0 q7 VDDD VSSD sg13g2_nor2b_1
xshort SHORT qn0 q7 VDDD VSSD sg13g2_nand2_1

* d1 holding latch, open through phase 9
xh4 D1_4 bit5 ph9 VDDD VSSD sg13g2_dlhq_1
xh3 D1_3 bit4 ph9 VDDD VSSD sg13g2_dlhq_1
xh2 D1_2 bit3 ph9 VDDD VSSD sg13g2_dlhq_1
xh1 D1_1 bit2 ph9 VDDD VSSD sg13g2_dlhq_1
xh0 D1_0 bit1 ph9 VDDD VSSD sg13g2_dlhq_1

* sar2 comparator clock, second half of phases 0 to 5
xck2a ck2a ckn qn5 qn7 VDDD VSSD sg13g2_and3_2
xck2 CK2 ck2a VDDD VSSD sg13g2_buf_4
cwck2 CK2 VSSD 20f

* sar2 bit registers, cleared in phases 7 and 8 after STB
xclr2 clr2_n q6 q0 VDDD VSSD sg13g2_nand2_1
xg5 g5 D2_5 cap0 CMP2N clr2_n VDDD VSSD sg13g2_dfrbp_1
xg4 g4 D2_4 cap1 CMP2N clr2_n VDDD VSSD sg13g2_dfrbp_1
xg3 g3 D2_3 cap2 CMP2N clr2_n VDDD VSSD sg13g2_dfrbp_1
xg2 g2 D2_2 cap3 CMP2N clr2_n VDDD VSSD sg13g2_dfrbp_1
xg1 g1 D2_1 cap4 CMP2N clr2_n VDDD VSSD sg13g2_dfrbp_1
xg0 g0 D2_0 cap5 CMP2N clr2_n VDDD VSSD sg13g2_dfrbp_1

* sar2 dac code
xc25 C2_5 D2_5 VDDD VSSD sg13g2_buf_1
xc24 C2_4 D2_4 q0 qn5 VDDD VSSD sg13g2_and3_1
xc23 C2_3 D2_3 q1 qn5 VDDD VSSD sg13g2_and3_1
xc22 C2_2 D2_2 q2 qn5 VDDD VSSD sg13g2_and3_1
xc21 C2_1 D2_1 q3 qn5 VDDD VSSD sg13g2_and3_1
xdp2 DP2 D2_0 q4 qn5 VDDD VSSD sg13g2_and3_1
xtrk2 TRK2 q0 q7 VDDD VSSD sg13g2_nor2b_1
xsht2 SHT2 q5 q0 VDDD VSSD sg13g2_and2_1

* strobe, half a clock after the last sar2 decision
xstb STB q5 ckn VDDD VSSD sg13g2_dlhq_1
.ends sequencer
