# level shifters of the analog on the right, the sensor's logic on the other sides
set_io_pin_constraint -region right:* -pin_names [get_ports {bitstream run int_reset unit_on[*]}]
set_io_pin_constraint -region left:* -pin_names [get_ports {clk rst_n start slot_cycles[*] gap_cycles[*]}]
set_io_pin_constraint -region bottom:* -pin_names [get_ports {code[*] done}]
set_io_pin_constraint -region top:* -pin_names [get_ports {ones1[*] ones2[*]}]
