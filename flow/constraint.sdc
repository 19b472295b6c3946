# vintre_logic on rx_clk1g, in ps and fF
current_design vintre_logic

set clk_period 1000
create_clock -name rx_clk1g -period $clk_period -waveform {0 500} [get_ports rx_clk1g]

# Lane timing below is from the clean-clone CI lane runs of 9ab9c5b at the five corners,
# read after the lane's 2 ns start-up by tools/lane_timing.py build/signoff/vintre/spec/lane
# (schematic). All figures are in ps after the rx_clk1g edge named.
#
#                  tt             ss_hot         ss_cold        ff_cold        ff_hot         all
#   high half      508.0-509.3    511.5-512.7    509.6-510.7    505.8-506.7    506.6-507.7    505.8-512.7
#   low half       490.7-492.1    487.1-488.7    489.3-490.5    493.5-494.9    492.2-493.5    487.1-494.9
#   even, rise     220.2-227.4    212.6-221.9    214.8-223.1    226.4-231.5    224.1-230.1    212.6-231.5
#   even, fall     212.1-218.8    200.2-209.5    205.2-213.0    220.5-225.6    216.6-222.7    200.2-225.6
#   odd, rise      292.5-298.9    284.9-293.7    287.9-295.6    298.6-303.6    294.8-300.2    284.9-303.6
#   odd, fall      283.9-290.4    272.7-281.9    277.8-285.6    292.6-297.9    287.4-293.1    272.7-297.9

# duty
# The falling edge carries the duty as source latency on a 500 ps waveform. It comes 5.1 ps late at
# the earliest (the longest low half, 494.9) and 12.9 ps late at the latest (the shortest low half,
# 487.1), which also covers the high halves of 505.8 to 512.7. Input delays on the falling edge get
# the same latency, since the lane's figures are counted from the edge as it comes.
set_clock_latency -source -fall -early 5.1 [get_clocks rx_clk1g]
set_clock_latency -source -fall -late 12.9 [get_clocks rx_clk1g]

# A pi_code step shortens one cycle by up to 3 ps.
set_clock_uncertainty -setup 10 [get_clocks rx_clk1g]

# 5% on-chip variation
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# lane data
# Each bank's byte gets its own window after each edge, rounded outwards to the ps.
set even_bits [get_ports {rx_data[0] rx_data[2] rx_data[4] rx_data[6]}]
set_input_delay -clock rx_clk1g -max 232 $even_bits
set_input_delay -clock rx_clk1g -min 212 $even_bits
set_input_delay -clock rx_clk1g -clock_fall -max 226 -add_delay $even_bits
set_input_delay -clock rx_clk1g -clock_fall -min 200 -add_delay $even_bits

set odd_bits [get_ports {rx_data[1] rx_data[3] rx_data[5] rx_data[7]}]
set_input_delay -clock rx_clk1g -max 304 $odd_bits
set_input_delay -clock rx_clk1g -min 284 $odd_bits
set_input_delay -clock rx_clk1g -clock_fall -max 298 -add_delay $odd_bits
set_input_delay -clock rx_clk1g -clock_fall -min 272 -add_delay $odd_bits

# register port and outputs
set io_delay [expr {0.2 * $clk_period}]
set register_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock rx_clk1g -max $io_delay $register_inputs
set_input_delay -clock rx_clk1g -min 50 $register_inputs

set outputs [get_ports {rdata[*] word[*] eq_code[*] dac_even[*] dac_odd[*] pd pd_ctle3 settle}]
set_output_delay -clock rx_clk1g -max $io_delay $outputs
set_output_delay -clock rx_clk1g -min 0 $outputs

# The interpolator registers pi_code on the falling edge of rx_clk1g. Its
# flops need 50 ps of setup and 20 ps of hold at the slow corner. The fall
# edge's latency now carries the duty, and we keep 26 ps on top for the
# lane's clock path to those flops, which no run has measured.
set pi_code [get_ports {pi_code[*]}]
set_output_delay -clock rx_clk1g -clock_fall -max 76 $pi_code
set_output_delay -clock rx_clk1g -clock_fall -min -20 $pi_code

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 10 [all_outputs]

# rst_n only clears the reset synchroniser, whose second stage releases the
# logic on rx_clk1g, so no path from it is timed against the clock.
set_false_path -from [get_ports rst_n]
