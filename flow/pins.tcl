# Lane-facing pins on the bottom edge, on M5 tracks clear of the supply stripes
place_pin -pin_name {rx_data[0]} -layer M5 -location {12.012 0} -force_to_die_boundary
place_pin -pin_name {rx_data[1]} -layer M5 -location {12.492 0} -force_to_die_boundary
place_pin -pin_name {rx_data[2]} -layer M5 -location {12.972 0} -force_to_die_boundary
place_pin -pin_name {rx_data[3]} -layer M5 -location {13.356 0} -force_to_die_boundary
place_pin -pin_name {rx_data[4]} -layer M5 -location {13.932 0} -force_to_die_boundary
place_pin -pin_name {rx_data[5]} -layer M5 -location {14.412 0} -force_to_die_boundary
place_pin -pin_name {rx_data[6]} -layer M5 -location {14.892 0} -force_to_die_boundary
place_pin -pin_name {rx_data[7]} -layer M5 -location {15.372 0} -force_to_die_boundary
place_pin -pin_name rx_clk1g -layer M5 -location {16.332 0} -force_to_die_boundary

# CTLE code and power-down
place_pin -pin_name {eq_code[0]} -layer M5 -location {9.612 0} -force_to_die_boundary
place_pin -pin_name {eq_code[1]} -layer M5 -location {9.804 0} -force_to_die_boundary
place_pin -pin_name {eq_code[2]} -layer M5 -location {9.996 0} -force_to_die_boundary
place_pin -pin_name {eq_code[3]} -layer M5 -location {10.188 0} -force_to_die_boundary
place_pin -pin_name pd_ctle3 -layer M5 -location {10.572 0} -force_to_die_boundary
place_pin -pin_name pd -layer M5 -location {10.956 0} -force_to_die_boundary
place_pin -pin_name settle -layer M5 -location {11.340 0} -force_to_die_boundary

# interpolator code, beside rx_clk1g
place_pin -pin_name {pi_code[0]} -layer M5 -location {16.812 0} -force_to_die_boundary
place_pin -pin_name {pi_code[1]} -layer M5 -location {17.004 0} -force_to_die_boundary
place_pin -pin_name {pi_code[2]} -layer M5 -location {17.196 0} -force_to_die_boundary
place_pin -pin_name {pi_code[3]} -layer M5 -location {17.388 0} -force_to_die_boundary
place_pin -pin_name {pi_code[4]} -layer M5 -location {17.580 0} -force_to_die_boundary
place_pin -pin_name {pi_code[5]} -layer M5 -location {17.772 0} -force_to_die_boundary

# offset DAC codes
place_pin -pin_name {dac_even[0]} -layer M5 -location {19.020 0} -force_to_die_boundary
place_pin -pin_name {dac_even[1]} -layer M5 -location {19.212 0} -force_to_die_boundary
place_pin -pin_name {dac_even[2]} -layer M5 -location {19.404 0} -force_to_die_boundary
place_pin -pin_name {dac_even[3]} -layer M5 -location {19.596 0} -force_to_die_boundary
place_pin -pin_name {dac_even[4]} -layer M5 -location {19.788 0} -force_to_die_boundary
place_pin -pin_name {dac_even[5]} -layer M5 -location {19.980 0} -force_to_die_boundary
place_pin -pin_name {dac_even[6]} -layer M5 -location {20.172 0} -force_to_die_boundary
place_pin -pin_name {dac_odd[0]} -layer M5 -location {20.556 0} -force_to_die_boundary
place_pin -pin_name {dac_odd[1]} -layer M5 -location {20.748 0} -force_to_die_boundary
place_pin -pin_name {dac_odd[2]} -layer M5 -location {20.940 0} -force_to_die_boundary
place_pin -pin_name {dac_odd[3]} -layer M5 -location {21.132 0} -force_to_die_boundary
place_pin -pin_name {dac_odd[4]} -layer M5 -location {21.324 0} -force_to_die_boundary
place_pin -pin_name {dac_odd[5]} -layer M5 -location {21.516 0} -force_to_die_boundary
place_pin -pin_name {dac_odd[6]} -layer M5 -location {21.708 0} -force_to_die_boundary
