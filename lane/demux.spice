* Vintre 1:4 demux banks and the shared divider chain

* One bank. Each bank samples on its own slicer's next edge (even on dclk0, odd on dclk180).
* The SR latch output moves 30 to 45 ps after its slicer's edge, so that edge lands 80 to 95 ps
* into the 125 ps validity, 18 to 32 ps past its middle. The other clock would land 30 to 45 ps
* ahead of the middle.
* The parallel load takes the falling edge of the bank's own clock, half a period from the shifts
* on either side of it, once every four cycles. The even bank loads first, as dclk180 rises after
* the odd bank's fourth bit, and the odd bank 62.5 ps later.
.subckt demux4 din bank_clk bank_clk_b divider_clk enable_clk load_clk q0 q1 q2 q3 vdd vss

* shift at 8 GHz, s3 holds the earliest bit
xshift0 din bank_clk s0 vdd vss dff
xshift1 s0 bank_clk s1 vdd vss dff
xshift2 s1 bank_clk s2 vdd vss dff
xshift3 s2 bank_clk s3 vdd vss dff

* one-in-four enable
* Both banks take load_clk on divider_clk, the clock that launched it, so that it has a whole
* period, and xenable0 retimes it on enable_clk. In the odd bank that is its own clock. In the even
* bank it is the odd bank's bank_clk_b, which rises an inverter delay after dclk0, and that delay
* adds to the half period that the retime from dclk180 gets. The gate opens in the cycle where
* enable0 has just fallen: enable0 low, and enable1, the complement of enable0 one cycle earlier,
* low as well. The enables change only while bank_clk is high, when the gate is shut.
* In the odd bank xenable0's hold rests on xenable_early's clock-to-Q, as in the shift register.
xenable_early load_clk divider_clk enable_early vdd vss dff
xenable0 enable_early enable_clk enable0 vdd vss dff
xenable1 enable0_b bank_clk enable1 vdd vss dff

* parallel load at 2 GHz
xgate bank_clk enable0 enable1 load bank_clk_b enable0_b vdd vss dmx_buf
xload0 s3 load q0 vdd vss dff
xload1 s2 load q1 vdd vss dff
xload2 s1 load q2 vdd vss dff
xload3 s0 load q3 vdd vss dff

* wire loads
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_enable_early enable_early vss {cwire}
Cw_enable0 enable0 vss {cwire}
Cw_enable0_b enable0_b vss {cwire}
Cw_enable1 enable1 vss {cwire}
Cw_load load vss {cwire}
.ends

* Dividers from dclk180, retimed on dclk180 so that the ripple through both dividers has a whole
* period. clk2g rises on the dclk180 edge where the even bank loads, and one clock-to-Q later.
* The chain has no reset, so the word boundary is whatever the dividers wake up in.
.subckt clkdiv dclk180 clk2g rx_clk1g vdd vss
xdivide4 dclk180 clk4g clk4g_b vdd vss div2
xdivide2 clk4g clk2g_raw clk2g_raw_b vdd vss div2
xretime clk2g_raw dclk180 clk2g vdd vss dff

* rx_clk1g moves on the falling edge of clk2g, halfway through each word
* clk2g_b is retimed on its own rather than inverted from clk2g, so the retiming flop drives only
* the two banks.
xretime_b clk2g_raw_b dclk180 clk2g_b vdd vss dff
xdivide1 clk2g_b clk1g clk1g_b vdd vss div2

* enables tied low, so the gated buffer is a plain inverter
xbuffer1 clk1g_b vss vss rx_clk1g clk1g_spare enable_spare vdd vss dmx_buf

* wire loads
Cw_clk4g clk4g vss {cwire}
Cw_clk4g_b clk4g_b vss {cwire}
Cw_clk2g_raw clk2g_raw vss {cwire}
Cw_clk2g_raw_b clk2g_raw_b vss {cwire}
Cw_clk2g_b clk2g_b vss {cwire}
Cw_clk1g clk1g vss {cwire}
Cw_clk1g_b clk1g_b vss {cwire}
.ends
