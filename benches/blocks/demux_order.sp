demux banks and dividers, bit order against a PRBS7 stream
* Bit 2m is decided on the clk0 edge at 100 ps + m 125 ps and bit 2m+1 on the clk180 edge 62.5 ps
* later. Each SR latch stand-in moves 40 ps after its edge. rx_data is read on both edges of
* rx_clk1g, and the word boundary is found by searching the offset, because the dividers have no reset.

vsupply_even supply_even 0 {vdd}
vsupply_odd supply_odd 0 {vdd}
vsupply_divider supply_divider 0 {vdd}
vbench bench 0 {vdd}
vclk0 dclk0 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
vclk180 dclk180 0 pulse(0 {vdd} 155p 15p 15p 47.5p 125p)
vdin_even din_even 0 pwl(
+ 0.0p 0 507.5p 0 522.5p {vdd} 632.5p {vdd}
+ 647.5p 0 882.5p 0 897.5p {vdd} 1007.5p {vdd}
+ 1022.5p 0 1257.5p 0 1272.5p {vdd} 1507.5p {vdd}
+ 1522.5p 0 1632.5p 0 1647.5p {vdd} 1882.5p {vdd}
+ 1897.5p 0 2007.5p 0 2022.5p {vdd} 2132.5p {vdd}
+ 2147.5p 0 2257.5p 0 2272.5p {vdd} 2507.5p {vdd}
+ 2522.5p 0 2632.5p 0 2647.5p {vdd} 3132.5p {vdd}
+ 3147.5p 0 3257.5p 0 3272.5p {vdd} 3507.5p {vdd}
+ 3522.5p 0 3882.5p 0 3897.5p {vdd} 4132.5p {vdd}
+ 4147.5p 0 4257.5p 0 4272.5p {vdd} 4382.5p {vdd}
+ 4397.5p 0 4632.5p 0 4647.5p {vdd} 4757.5p {vdd}
+ 4772.5p 0 4882.5p 0 4897.5p {vdd} 5257.5p {vdd}
+ 5272.5p 0 5382.5p 0 5397.5p {vdd} 5757.5p {vdd}
+ 5772.5p 0 6007.5p 0 6022.5p {vdd} 6257.5p {vdd}
+ 6272.5p 0 6507.5p 0 6522.5p {vdd} 6632.5p {vdd}
+ 6647.5p 0 6757.5p 0 6772.5p {vdd} 6882.5p {vdd}
+ 6897.5p 0 7007.5p 0 7022.5p {vdd} 7132.5p {vdd}
+ 7147.5p 0 7257.5p 0 7272.5p {vdd} 8132.5p {vdd}
+ 8147.5p 0 8882.5p 0 8897.5p {vdd} 9007.5p {vdd}
+ 9022.5p 0 9632.5p 0 9647.5p {vdd} 9882.5p {vdd}
+ 9897.5p 0 10382.5p 0 10397.5p {vdd} 10507.5p {vdd}
+ 10522.5p 0 10632.5p 0 10647.5p {vdd} 10757.5p {vdd}
+ 10772.5p 0 11132.5p 0 11147.5p {vdd} 11632.5p {vdd}
+ 11647.5p 0 11882.5p 0 11897.5p {vdd} 12007.5p {vdd}
+ 12022.5p 0 12382.5p 0 12397.5p {vdd} 12507.5p {vdd}
+ 12522.5p 0)
vdin_odd din_odd 0 pwl(
+ 0.0p 0 945.0p 0 960.0p {vdd} 1070.0p {vdd}
+ 1085.0p 0 1695.0p 0 1710.0p {vdd} 1945.0p {vdd}
+ 1960.0p 0 2445.0p 0 2460.0p {vdd} 2570.0p {vdd}
+ 2585.0p 0 2695.0p 0 2710.0p {vdd} 2820.0p {vdd}
+ 2835.0p 0 3195.0p 0 3210.0p {vdd} 3695.0p {vdd}
+ 3710.0p 0 3945.0p 0 3960.0p {vdd} 4070.0p {vdd}
+ 4085.0p 0 4445.0p 0 4460.0p {vdd} 4570.0p {vdd}
+ 4585.0p 0 4695.0p 0 4710.0p {vdd} 4945.0p {vdd}
+ 4960.0p 0 5195.0p 0 5210.0p {vdd} 5570.0p {vdd}
+ 5585.0p 0 5695.0p 0 5710.0p {vdd} 5820.0p {vdd}
+ 5835.0p 0 5945.0p 0 5960.0p {vdd} 6070.0p {vdd}
+ 6085.0p 0 6320.0p 0 6335.0p {vdd} 6945.0p {vdd}
+ 6960.0p 0 7070.0p 0 7085.0p {vdd} 7195.0p {vdd}
+ 7210.0p 0 7695.0p 0 7710.0p {vdd} 8070.0p {vdd}
+ 8085.0p 0 8445.0p 0 8460.0p {vdd} 8570.0p {vdd}
+ 8585.0p 0 8820.0p 0 8835.0p {vdd} 8945.0p {vdd}
+ 8960.0p 0 9195.0p 0 9210.0p {vdd} 9445.0p {vdd}
+ 9460.0p 0 9570.0p 0 9585.0p {vdd} 9820.0p {vdd}
+ 9835.0p 0 9945.0p 0 9960.0p {vdd} 10070.0p {vdd}
+ 10085.0p 0 10195.0p 0 10210.0p {vdd} 10445.0p {vdd}
+ 10460.0p 0 10570.0p 0 10585.0p {vdd} 11070.0p {vdd}
+ 11085.0p 0 11195.0p 0 11210.0p {vdd} 11445.0p {vdd}
+ 11460.0p 0 11820.0p 0 11835.0p {vdd} 12070.0p {vdd}
+ 12085.0p 0 12195.0p 0 12210.0p {vdd} 12320.0p {vdd}
+ 12335.0p 0 12570.0p 0 12585.0p {vdd})

xeven din_even dclk0 dclk0_b dclk180 dclk180_b clk2g rx_data0 rx_data2 rx_data4 rx_data6 supply_even 0 demux4
xodd din_odd dclk180 dclk180_b dclk180 dclk180 clk2g rx_data1 rx_data3 rx_data5 rx_data7 supply_odd 0 demux4
xdivider dclk180 clk2g rx_clk1g supply_divider 0 clkdiv
cw_dclk0_b dclk0_b 0 {cwire}
cw_dclk180_b dclk180_b 0 {cwire}

* next stage: the logic's capture flip-flops
xlogic0 rx_data0 rx_clk1g logic0 bench 0 dff
xlogic1 rx_data1 rx_clk1g logic1 bench 0 dff
xlogic2 rx_data2 rx_clk1g logic2 bench 0 dff
xlogic3 rx_data3 rx_clk1g logic3 bench 0 dff
xlogic4 rx_data4 rx_clk1g logic4 bench 0 dff
xlogic5 rx_data5 rx_clk1g logic5 bench 0 dff
xlogic6 rx_data6 rx_clk1g logic6 bench 0 dff
xlogic7 rx_data7 rx_clk1g logic7 bench 0 dff

* No operating point at the cold corners without these, as in the lane bench: the dividers' state is
* set, and a held-source transient is the fallback.
.ic v(xdivider.xdivide4.third)=0 v(xdivider.xdivide2.third)=0 v(xdivider.xdivide1.third)=0
.options rshunt=1e10

.include $ROOT/lane/demux.spice
.tran 0.5p 12800p

.control
set nomeasprint
optran 1 1 1 2p 20n 0
run
let half = v(bench)[0] / 2
let sent = vector(200)
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1

* read one word on each rx_clk1g edge from 2 ns on
let received = vector(160)
let start = 2n
let word = 0
while word lt 20
    let t = 0
    meas tran t when v(rx_clk1g)=$&half cross=1 td=$&start
    let level = 0
    meas tran level find v(rx_data0) at=$&t
    let received[8 * word + 0] = level gt half
    let level = 0
    meas tran level find v(rx_data1) at=$&t
    let received[8 * word + 1] = level gt half
    let level = 0
    meas tran level find v(rx_data2) at=$&t
    let received[8 * word + 2] = level gt half
    let level = 0
    meas tran level find v(rx_data3) at=$&t
    let received[8 * word + 3] = level gt half
    let level = 0
    meas tran level find v(rx_data4) at=$&t
    let received[8 * word + 4] = level gt half
    let level = 0
    meas tran level find v(rx_data5) at=$&t
    let received[8 * word + 5] = level gt half
    let level = 0
    meas tran level find v(rx_data6) at=$&t
    let received[8 * word + 6] = level gt half
    let level = 0
    meas tran level find v(rx_data7) at=$&t
    let received[8 * word + 7] = level gt half
    let start = t + 10p
    let word = word + 1
end

* align by searching the offset into the sent stream
let errors = 160
let offset = -1
let shift = 0
while shift lt 40
    let last = shift + 159
    let wrong = 160 * mean(abs(received - sent[shift, last]))
    if wrong lt errors
        let errors = wrong
        let offset = shift
    end
    let shift = shift + 1
end
let bits = 160

* load edge at the odd bank after the dclk180 edge that shifted it
meas tran load_rise when v(xodd.load)=$&half rise=1 td=6n
let edge = 162.5p + 125p * floor((load_rise - 162.5p) / 125p)
let load_delay = (load_rise - edge) * 1e12

* supply current of each part, and the charge that the clock inputs draw on rising edges,
* which a real clock driver takes from its own vdd
meas tran even avg i(vsupply_even) from=2n
meas tran odd avg i(vsupply_odd) from=2n
meas tran divider avg i(vsupply_divider) from=2n
let drawn = (abs(i(vclk0)) - i(vclk0) + abs(i(vclk180)) - i(vclk180)) / 2
meas tran clock avg drawn from=2n
let even_ua = -even * 1e6
let odd_ua = -odd * 1e6
let divider_ua = -divider * 1e6
let clock_ua = clock * 1e6
let total_ua = even_ua + odd_ua + divider_ua
print errors bits offset load_delay
print even_ua odd_ua divider_ua total_ua clock_ua
.endc
.end
