# pll_ctrl timing constraints

# Clocks
create_clock -name clk_ref -period 6.667 [get_ports clk_ref]
create_clock -name clk_div -period 5.0 [get_ports clk_div]

# The domains meet only through two-flop synchronisers and the word and count
# handshakes, which hold their data stable while the other side samples it.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

# Cell and net derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port electrical environment
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Register bus, owned by a master on clk_ref
set bus_inputs [get_ports {addr[*] wdata[*] wr}]
set_input_delay -clock clk_ref -max 2.0 $bus_inputs
set_input_delay -clock clk_ref -min 0.2 $bus_inputs
set_output_delay -clock clk_ref -max 2.0 [get_ports {rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {rdata[*]}]

# Band, hold and enable go to analog switches
set analog_outputs [get_ports {band[*] hold en}]
set_output_delay -clock clk_ref -max 2.0 $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs

# The divider latches p on its own clk_div edge
set_output_delay -clock clk_div -max 1.5 [get_ports {p[*]}]
set_output_delay -clock clk_div -min 0.0 [get_ports {p[*]}]

# Asynchronous inputs
set_input_delay -clock clk_ref -max 2.0 [get_ports {late rst_n}]
set_input_delay -clock clk_ref -min 0.0 [get_ports {late rst_n}]
set_input_delay -clock clk_div -max 2.0 -add_delay [get_ports rst_n]
set_input_delay -clock clk_div -min 0.0 -add_delay [get_ports rst_n]

# late and rst_n change at any time and land on two-flop synchronisers, so
# only their wire to the first flop is bounded. Their hold and removal checks
# would only add delay cells on those wires.
set_false_path -hold -from [get_ports {late rst_n}]
