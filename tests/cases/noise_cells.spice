* two cells for the noise deck tests
.subckt comparator VDDA VSSA INP INN CLK OUTP OUTN VALID
XM1 drainp INP tail VSSA sg13_lv_nmos w=20u l=0.3u ng=4 $ pair
XM2 drainn INN tail VSSA sg13_lv_nmos w=20u l=0.3u ng=4
XM3 latchp latchn drainp VSSA sg13_lv_nmos w=3u l=0.13u ng=2
XM7 tail CLK VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=4
.ends comparator
.subckt comparator2 VDDA VSSA INP INN CLK OUTP OUTN VALID
XM1 drainp INP tail VSSA sg13_lv_nmos w=12u l=0.4u ng=4
XM2 drainn INN tail VSSA sg13_lv_nmos w=12u l=0.4u ng=4
.ends comparator2
