divider chain from dclk180 at 8 GHz
* Loads: each bank's first enable flop on clk2g, both clocked by dclk180, and one flip-flop clock on rx_clk1g.

vsupply vdd 0 {vdd}
vbench bench 0 {vdd}
vclk dclk180 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)

xdivider dclk180 clk2g rx_clk1g vdd 0 clkdiv
xenable_even clk2g dclk180 enable_even bench 0 dff
xenable_odd clk2g dclk180 enable_odd bench 0 dff
xlogic clk2g rx_clk1g sample bench 0 dff
cw_clk2g clk2g 0 {cwire}

.include $ROOT/lane/demux.spice
.tran 0.5p 8.1n

.control
set nomeasprint
run
let half = v(vdd)[0] / 2

* toggling from the first edges after start-up
meas tran first_clk4g when v(xdivider.clk4g)=$&half cross=1
meas tran first_clk2g when v(clk2g)=$&half cross=1
meas tran first_clk1g when v(rx_clk1g)=$&half cross=1

* periods, duty and delays after 4 ns
meas tran clk2g_rise when v(clk2g)=$&half rise=1 td=4n
meas tran clk2g_next when v(clk2g)=$&half rise=2 td=4n
meas tran clk2g_fall when v(clk2g)=$&half fall=1 td=$&clk2g_rise
meas tran raw_rise when v(xdivider.clk2g_raw)=$&half rise=1 td=4n
meas tran clk1g_edge when v(rx_clk1g)=$&half cross=1 td=$&clk2g_fall
meas tran clk1g_rise when v(rx_clk1g)=$&half rise=1 td=4n
meas tran clk1g_next when v(rx_clk1g)=$&half rise=2 td=4n
meas tran clk1g_fall when v(rx_clk1g)=$&half fall=1 td=$&clk1g_rise

let clk2g_period = (clk2g_next - clk2g_rise) * 1e12
let clk1g_period = (clk1g_next - clk1g_rise) * 1e12
let clk2g_duty = (clk2g_fall - clk2g_rise) * 1e12 / clk2g_period
let clk1g_duty = (clk1g_fall - clk1g_rise) * 1e12 / clk1g_period
let edge = 100p + 125p * floor((clk2g_rise - 100p) / 125p)
let clk2g_delay = (clk2g_rise - edge) * 1e12
let edge = 100p + 125p * floor((raw_rise - 100p) / 125p)
let raw_delay = (raw_rise - edge) * 1e12
let clk1g_delay = (clk1g_edge - clk2g_fall) * 1e12

* the charge that the clock inputs draw on rising edges counts, as a real driver takes it from vdd
let drawn = (abs(i(vclk)) - i(vclk)) / 2
meas tran supply avg i(vsupply)
meas tran clock avg drawn
let supply_ua = (clock - supply) * 1e6
print first_clk4g first_clk2g first_clk1g
print clk2g_period clk1g_period clk2g_duty clk1g_duty raw_delay clk2g_delay clk1g_delay supply_ua
.endc
.end
