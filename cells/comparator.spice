.subckt comparator VDDA VSSA INP INN CLK AZ PD VCM OUTP OUTN VALID

* zero timing
* the latch-side switches open first and the preamplifier inputs leave vcm
* for the plates a few hundred ps later (0.35 ns at ss_hot), so that the
* input switching after the zero is not stored with the offset; the charge
* that the input switches take from the plates when they close must be gone
* before the sample, so the delay is no longer than that
* power-down holds the zero, so that no preamplifier or latch input floats
XMZ1 azs AZ VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZ1B azb PD azs VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMZ2 azb AZ VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMZ2B azb PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMZ3 azm azb VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long devices set the delay, 0.35 ns at ss_hot
XMZ4 azm azb VSSA VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMZ5 azdb azm VDDA VDDA sg13_lv_pmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMZ6 azdb azm VSSA VSSA sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMZ7 azd azdb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMZ8 azd azdb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ turns the 8u of input pmos on within 0.15 ns

* input switches, the plates in conversion and vcm in the zero
* transmission gates, because the plates swing from 0.2 to 1.2 V in the first trials
XMS1 prep azdb INP VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, the preamplifier input must follow the plates within 0.1 ns
XMS2 prep azd INP VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMS3 pren azdb INN VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS4 pren azd INN VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u
XMS5 prep azdb VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ pmos, an nmos has no drive at 0.8 V
XMS6 pren azdb VCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* preamplifier
* its offset is stored on the coupling capacitors, so the pair is sized for
* gm/Id and a small load on the plates, not for matching
XMP1 pdn prep ptail VSSA sg13_lv_nmos w=16u l=0.2u ng=4 ad=2.72p as=2.72p pd=21.36u ps=21.36u $ about 40 ff of gate on each plate
XMP2 pdp pren ptail VSSA sg13_lv_nmos w=16u l=0.2u ng=4 ad=2.72p as=2.72p pd=21.36u ps=21.36u
XRP1 VDDA pdn VSSA rppd w=1u l=27u b=0 $ 7 kohm, a gain of about 4.5 with the pair still saturated at ff_hot_low
XRP2 VDDA pdp VSSA rppd w=1u l=27u b=0
XRT ptail ptsw VSSA rppd w=2u l=24u b=0 $ 3.1 kohm, biased from the inputs, so the preamplifier is up within a ns of power-down release
XMT1 ptsw pdb VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMT2 pdb PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMT3 pdb PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* preamplifier reset
* the outputs are shorted for about 1 ns from the end of each decision,
* through the latch reset kick and the large part of the dac step, so that an
* overloaded trial leaves no memory for the next. the sequencer clocks a dummy
* decision in the zero, so the stored offset is taken after the same reset
XMQ1 ckd1 CLK VDDA VDDA sg13_lv_pmos w=0.5u l=0.64u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ long devices set the pulse width
XMQ2 ckd1 CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.64u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ3 ckd2 ckd1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.64u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ4 ckd2 ckd1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.64u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ5 ckd3 ckd2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.64u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ6 ckd3 ckd2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.64u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ7 eqm CLK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQ8 eq ckd3 eqm VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQ9 eq CLK VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ10 eq ckd3 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ11 eqn eq VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQ12 eqn eq VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ13 pdp eq pdn VSSA sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMQ14 pdp eqn pdn VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u

* offset storage
* the latch inputs sit on vcm in the zero and float in conversion, so the
* capacitors hold the preamplifier's output offset
XCC1 latp pdp cap_cmim w=15u l=15u $ 338 ff against about 50 ff of latch input
XCC2 latn pdn cap_cmim w=15u l=15u
XMS7 latp azb VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u $ settles the latch inputs within the zero at ss_cold
XMS8 latn azb VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=5.36u ps=5.36u

* strongarm core
XM1 drainp latp tail VSSA sg13_lv_nmos w=12u l=0.3u ng=4 ad=2.04p as=2.04p pd=16.36u ps=16.36u
XM2 drainn latn tail VSSA sg13_lv_nmos w=12u l=0.3u ng=4 ad=2.04p as=2.04p pd=16.36u ps=16.36u
XM3 latchp latchn drainp VSSA sg13_lv_nmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 latchn latchp drainn VSSA sg13_lv_nmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM5 latchp latchn VDDA VDDA sg13_lv_pmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 latchn latchp VDDA VDDA sg13_lv_pmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM7 tail CLK VSSA VSSA sg13_lv_nmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak tail, a longer integration lowers the latch offset

* reset
XM8 latchp CLK VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM9 latchn CLK VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM10 drainp CLK VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drains reset too, so kickback stays common mode
XM11 drainn CLK VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drains reset too, so kickback stays common mode

* output inverters
* the inverters keep the sr latch state off the latch nodes, which would otherwise favour the last decision
XM12 setp latchp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-up keeps the trip point below the common-mode dip
XM13 setp latchp VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM14 setn latchn VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak pull-up keeps the trip point below the common-mode dip
XM15 setn latchn VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* sr latch
XM16 OUTN setp norn VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM17 norn OUTP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM18 OUTN setp VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM19 OUTN OUTP VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM20 OUTP setn norp VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM21 norp OUTN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM22 OUTP setn VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM23 OUTP OUTN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* valid
XM24 decided setp nordec VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM25 nordec setn VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM26 decided setp VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM27 decided setn VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM28 VALID decided VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM29 VALID decided VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* wire estimates
CWPP prep VSSA 2f
CWPN pren VSSA 2f
CWPDP pdp VSSA 3f
CWPDN pdn VSSA 3f
CWPT ptail VSSA 2f
CWLTP latp VSSA 2f
CWLTN latn VSSA 2f
CWAZ azb VSSA 1f
CWAZD azd VSSA 1f
CWAZDB azdb VSSA 1f
CWEQ eq VSSA 1f
CWEQN eqn VSSA 1f
CWCKD ckd3 VSSA 1f
CWDP drainp VSSA 2f
CWDN drainn VSSA 2f
CWT tail VSSA 2f
CWLP latchp VSSA 2f
CWLN latchn VSSA 2f
CWSP setp VSSA 2f
CWSN setn VSSA 2f
CWNP norp VSSA 1f
CWNN norn VSSA 1f
CWOP OUTP VSSA 3f
CWON OUTN VSSA 3f
CWD decided VSSA 1f
CWND nordec VSSA 1f
.ends comparator
