# vintre_logic on rx_clk1g, in ps and fF
current_design vintre_logic

set clk_period 1000
create_clock -name rx_clk1g -period $clk_period [get_ports rx_clk1g]

# A pi_code step shortens one cycle by up to 3 ps. The two halves of rx_clk1g
# differ by 13 to 26 ps at rest in the lane, which this full-cycle figure
# does not cover for paths between its two edges.
set_clock_uncertainty -setup 10 [get_clocks rx_clk1g]

# 5% on-chip variation
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# lane data
# rx_data leaves the demux on the lane's 2 GHz clock, whose falling edge
# toggles rx_clk1g, so it changes 250 ps after every edge of rx_clk1g. We
# allow 50 ps of skew either way between the lane's clock and data outputs.
set lane_data [get_ports {rx_data[*]}]
set_input_delay -clock rx_clk1g -max 300 $lane_data
set_input_delay -clock rx_clk1g -min 200 $lane_data
set_input_delay -clock rx_clk1g -clock_fall -max 300 -add_delay $lane_data
set_input_delay -clock rx_clk1g -clock_fall -min 200 -add_delay $lane_data

# register port and outputs
set io_delay [expr {0.2 * $clk_period}]
set register_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock rx_clk1g -max $io_delay $register_inputs
set_input_delay -clock rx_clk1g -min 50 $register_inputs

set outputs [get_ports {rdata[*] word[*] eq_code[*] dac_even[*] dac_odd[*] pd pd_ctle3 settle}]
set_output_delay -clock rx_clk1g -max $io_delay $outputs
set_output_delay -clock rx_clk1g -min 0 $outputs

# The interpolator registers pi_code on the falling edge of rx_clk1g. Its
# flops need 50 ps of setup and 20 ps of hold at the slow corner, and we
# allow the 26 ps by which the lane's two halves differ on top.
set pi_code [get_ports {pi_code[*]}]
set_output_delay -clock rx_clk1g -clock_fall -max 76 $pi_code
set_output_delay -clock rx_clk1g -clock_fall -min -20 $pi_code

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 10 [all_outputs]

# rst_n only clears the reset synchroniser, whose second stage releases the
# logic on rx_clk1g, so no path from it is timed against the clock.
set_false_path -from [get_ports rst_n]
