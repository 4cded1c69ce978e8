* two nets on the p top plate, one on the n top plate, and a later subcircuit
.subckt dac TOPP TOPN BP0 BP1 BN0
XC0 TOPP BP0 cap_cmim w=2u l=2u
XC1 TOPP BP1 cap_cmim w=2u l=2u $ unit
XC2 TOPP BP1 cap_cmim w=2u l=2u
XC3 TOPN BN0 cap_cmim w=2u l=2u
.ends dac
.subckt other TOPP BP1
XC4 TOPP BP1 cap_cmim w=2u l=2u
.ends other
