create_clock -name stb -period 50 [get_ports STB]

set codes [get_ports {D1[*] D2[*]}]
set controls [get_ports {CAL[*] FORCE FCODE[*] HOLD CAL_DONE}]
set dout [get_ports {DOUT[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# D1 and D2 settle 3.125 ns before STB rises, and the sequencer clears D2
# about 1.5 ns after it
set_input_delay -clock stb -max 46.875 $codes
set_input_delay -clock stb -min 1.5 $codes

# the sequencer registers the controls at phase 0, 31 ns after STB rises
set_output_delay -clock stb -max 19 $controls
set_output_delay -clock stb -min 0 $controls

# DOUT is read at the same STB edge as D1 and D2
set_output_delay -clock stb -max 0 $dout
set_output_delay -clock stb -min 0 $dout

# STB stops while PD is high and rises again 25 ns after PD falls, and RST_N
# is released through the synchroniser, so both are bounded but not timed
# against an edge
set_max_delay 10 -ignore_clock_latency -from [get_ports {PD RST_N}]
set_false_path -hold -from [get_ports {PD RST_N}]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
