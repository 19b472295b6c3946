# bottom and left edge
place_pin -pin_name {data[0]} -layer M5 -location {6.012 0} -force_to_die_boundary
place_pin -pin_name {data[1]} -layer M5 -location {6.492 0} -force_to_die_boundary

place_pin -pin_name clk -layer M4 -location {0 9.972} -force_to_die_boundary
