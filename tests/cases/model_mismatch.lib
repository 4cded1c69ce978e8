* the mim capacitor lines of the kit's mismatch library that the model bench reads
.subckt cap_cmim PLUS MINUS
.param l=7u
.param w=7u
.param mm_ok=1
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
.ends cap_cmim
