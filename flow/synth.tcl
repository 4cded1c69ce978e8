yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $::argv 0]
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}

read_liberty -lib $liberty
read_slang rtl/thalix_cal.sv
synth -top thalix_cal -flatten

dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# constants from tie cells, and a buffer wherever an output is wired to an
# input, so that every port is a separate net in the spice subcircuit
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

check -assert
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
