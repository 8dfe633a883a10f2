# Logic timing constraints
current_design zq_top

set ref_period 6.4
set tap4_period 1.55

# Clocks
set ref_port [get_ports {inputs[0]}]
set tap4_port [get_ports {inputs[24]}]
create_clock -name ref -period $ref_period $ref_port
# Allow the DCO 1 % past the top of its 4.90 to 5.10 GHz range, and tap4 runs at an eighth of that
create_clock -name tap4 -period $tap4_period $tap4_port

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set rstn [get_ports {inputs[1]}]
set therm [get_ports {inputs[17] inputs[16] inputs[15] inputs[14] inputs[13] inputs[12] inputs[11] inputs[10]
  inputs[9] inputs[8] inputs[7] inputs[6] inputs[5] inputs[4] inputs[3] inputs[2]}]
set channels [get_ports {inputs[21] inputs[20] inputs[19] inputs[18]}]
set pfd [get_ports {inputs[23] inputs[22]}]
set bus {}
for {set bit 25} {$bit <= 46} {incr bit} {
  lappend bus "inputs\[$bit\]"
}
set bus [get_ports $bus]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [list $ref_port $tap4_port]
set_load 0.01 [all_outputs]

# Take the thermometer on the falling edge, valid from 1.49 ns before it to 1.47 ns after it
set_input_delay -clock ref -clock_fall -max [expr {$ref_period - 1.49}] $therm
set_input_delay -clock ref -clock_fall -min 1.47 $therm

# Take the channel codes on the rising edge, held by the TDC's latches until the falling edge
set_input_delay -clock ref -max [expr {$ref_period - 1.71 + 0.315}] $channels
set_input_delay -clock ref -min [expr {$ref_period / 2.0}] $channels

# Register bus and the unused PFD inputs, launched by ref with half a period to arrive
set_input_delay -clock ref -max [expr {$ref_period / 2.0}] [list $bus $pfd]
set_input_delay -clock ref -min 0 [list $bus $pfd]

# Outputs settle within three quarters of a period, so sel reaches zq_retime two ck cycles before its edge
set_output_delay -clock ref -max [expr {$ref_period / 4.0}] [all_outputs]
set_output_delay -clock ref -min 0 [all_outputs]

# The reset pin is asserted asynchronously and released through a synchronizer in each domain
set_false_path -from $rstn

# The Gray count crosses into ref through two flops, and one tap4 period bounds its skew
set_max_delay -ignore_clock_latency -from [get_clocks tap4] -to [get_clocks ref] $tap4_period
set_false_path -hold -from [get_clocks tap4] -to [get_clocks ref]
