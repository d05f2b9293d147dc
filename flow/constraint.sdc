current_design coulna_ctrl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 1.0 [get_clocks clk]

# both comparators settle after the falling edge, half a period before they are sampled
set_input_delay 600.0 -clock clk [get_ports {cmp gcmp}]
set_input_delay 200.0 -clock clk [get_ports gcal]
set_input_delay 200.0 -clock clk [get_ports {gain[*]}]
set_input_delay 200.0 -clock clk [get_ports rst_n]
set_output_delay 200.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
