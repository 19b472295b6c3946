* Vintre 1:4 demux banks and the shared divider chain

* One bank. Each bank samples on its own slicer's next edge (even on dclk0, odd on dclk180).
* The SR latch output moves 30 to 45 ps after its slicer's edge, so that edge lands 80 to 95 ps
* into the 125 ps validity, 18 to 32 ps past its middle. The other clock would land 30 to 45 ps
* ahead of the middle.
.subckt demux4 din bank_clk load_clk q0 q1 q2 q3 vdd vss

* shift at 8 GHz, s3 holds the earliest bit
xshift0 din bank_clk s0 vdd vss dff
xshift1 s0 bank_clk s1 vdd vss dff
xshift2 s1 bank_clk s2 vdd vss dff
xshift3 s2 bank_clk s3 vdd vss dff

* parallel load at 2 GHz
xbuffer load_clk load load_b vdd vss dmx_buf
xload0 s3 load q0 vdd vss dff
xload1 s2 load q1 vdd vss dff
xload2 s1 load q2 vdd vss dff
xload3 s0 load q3 vdd vss dff

* wire loads
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_load load vss {cwire}
Cw_load_b load_b vss {cwire}
.ends

* Dividers from dclk180. The load edge trails dclk180 by two divider delays and two buffers, which
* places it near the middle of the 62.5 ps between the odd bank's shift and the even bank's next one.
* The chain has no reset, so the word boundary is whatever the dividers wake up in.
.subckt clkdiv dclk180 clk2g rx_clk1g vdd vss
xdivide4 dclk180 clk4g clk4g_b vdd vss div2
xdivide2 clk4g clk2g_raw clk2g_raw_b vdd vss div2
xbuffer2 clk2g_raw clk2g clk2g_b vdd vss dmx_buf

* rx_clk1g moves on the falling edge of clk2g, halfway through each word
xdivide1 clk2g_b clk1g clk1g_b vdd vss div2
xbuffer1 clk1g rx_clk1g rx_clk1g_b vdd vss dmx_buf

* wire loads
Cw_clk4g clk4g vss {cwire}
Cw_clk4g_b clk4g_b vss {cwire}
Cw_clk2g_raw clk2g_raw vss {cwire}
Cw_clk2g_raw_b clk2g_raw_b vss {cwire}
Cw_clk2g_b clk2g_b vss {cwire}
Cw_clk1g clk1g vss {cwire}
Cw_clk1g_b clk1g_b vss {cwire}
Cw_rx_clk1g_b rx_clk1g_b vss {cwire}
.ends
