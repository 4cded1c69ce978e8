* cells for the noise deck tests
.subckt comparator VDDA VSSA INP INN CLK AZ PD
+ VCM OUTP OUTN VALID
XMP1 pdn prep ptail VSSA sg13_lv_nmos w=16u l=0.2u ng=4 $ preamplifier
XMP2 pdp pren ptail VSSA sg13_lv_nmos w=16u l=0.2u ng=4
XCC1 latp pdp cap_cmim w=15u l=15u
XCC2 latn pdn cap_cmim w=15u l=15u
XM1 drainp latp tail VSSA sg13_lv_nmos w=20u l=0.3u ng=4 $ pair
XM2 drainn latn tail VSSA sg13_lv_nmos w=20u l=0.3u ng=4
XM3 latchp latchn drainp VSSA sg13_lv_nmos w=3u l=0.13u ng=2
XM7 tail CLK VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=4
.ends comparator
.subckt comparator2 VDDA VSSA INP INN CLK OUTP OUTN VALID
XM1 drainp INP tail VSSA sg13_lv_nmos w=12u l=0.4u ng=4
XM2 drainn INN tail VSSA sg13_lv_nmos w=12u l=0.4u ng=4
.ends comparator2
.subckt trimmed VDDA VSSA INP INN CLK TRIM OUTP OUTN
.ends trimmed
.subckt biased VDDA VSSA INP INN CLK AZ VCM VBN OUTP OUTN VALID
.ends biased
