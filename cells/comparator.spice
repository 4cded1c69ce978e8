.subckt comparator VDDA VSSA INP INN CLK OUTP OUTN VALID

* strongarm core
XM1 drainp INP tail VSSA sg13_lv_nmos w=20u l=0.3u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ 6 um2 a side for 2.2 mV offset sigma
XM2 drainn INN tail VSSA sg13_lv_nmos w=20u l=0.3u ng=4 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ 6 um2 a side for 2.2 mV offset sigma
XM3 latchp latchn drainp VSSA sg13_lv_nmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM4 latchn latchp drainn VSSA sg13_lv_nmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM5 latchp latchn VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM6 latchn latchp VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=2 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM7 tail CLK VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ tail current sets the integration time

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
