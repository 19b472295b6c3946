# Lane-side pins on the bottom edge, on M5 tracks, where the demux delivers rx_data and rx_clk1g
place_pin -pin_name {rx_data[0]} -layer M5 -location {12.012 0} -force_to_die_boundary
place_pin -pin_name {rx_data[1]} -layer M5 -location {12.492 0} -force_to_die_boundary
place_pin -pin_name {rx_data[2]} -layer M5 -location {12.972 0} -force_to_die_boundary
place_pin -pin_name {rx_data[3]} -layer M5 -location {13.356 0} -force_to_die_boundary
place_pin -pin_name {rx_data[4]} -layer M5 -location {13.932 0} -force_to_die_boundary
place_pin -pin_name {rx_data[5]} -layer M5 -location {14.412 0} -force_to_die_boundary
place_pin -pin_name {rx_data[6]} -layer M5 -location {14.892 0} -force_to_die_boundary
place_pin -pin_name {rx_data[7]} -layer M5 -location {15.372 0} -force_to_die_boundary
place_pin -pin_name rx_clk1g -layer M5 -location {16.332 0} -force_to_die_boundary
