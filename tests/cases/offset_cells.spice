* mdac, extracted by Magic
.subckt mdac VDDA VSSA INP INN OUTP OUTN VBN SHORT PARK CAL0 CAL1 CAL2 CAL3 CAL4 VCM
.ends mdac
.subckt comparator VDDA VSSA INP INN CLK AZ PD
+ VCM OUTP OUTN VALID
XM1 drainp latp tail VSSA sg13_lv_nmos w=12u l=0.3u ng=4
.ends comparator
.subckt bias VDDA VSSA PD VBN
.ends bias
