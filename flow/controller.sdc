set clk_period 488.28125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

set sensor_inputs [get_ports {rst_n start slot_cycles[*] gap_cycles[*]}]
set sensor_outputs [get_ports {code[*] ones1[*] ones2[*] done}]
set shifter_outputs [get_ports {run int_reset unit_on[*]}]

# sensor side: its registers launch on the rising edge and take a fifth of the period
set sensor_budget [expr {0.2 * $clk_period}]
set_input_delay -clock clk -max $sensor_budget $sensor_inputs
set_input_delay -clock clk -min 0 $sensor_inputs
set_output_delay -clock clk -max $sensor_budget $sensor_outputs
set_output_delay -clock clk -min 0 $sensor_outputs

# comparator bit through level_down: the strobe follows clk's fall, and a 1 mV decision
# takes up to 50 ns at slow_cold
set_input_delay -clock clk -clock_fall -max 100 [get_ports bitstream]
set_input_delay -clock clk -clock_fall -min 1 [get_ports bitstream]

# rst_n is released only while start is low, where every register's next state is its
# reset state, so its removal is not timed
set_false_path -hold -from [get_ports rst_n]

# to level_up: settled within 4 ns of clk's fall, inside the non-overlap window that the
# phase generator's clock, itself through level_up, opens
set_output_delay -clock clk -clock_fall 0 $shifter_outputs
set_max_delay 4 -to $shifter_outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
