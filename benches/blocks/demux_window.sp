load window of the demux banks, clocked through clkbuf as in the lane
* clkbuf takes a rail-to-rail bench clock through 50 ohm, as in the slicer run, and drives the StrongARMs,
* both banks and the divider chain. Each bank's data comes from a divider on its slicer clock, which
* toggles a little sooner after the edge than the SR latch would and moves every shift output on every
* cycle, so each shift has a crossing to measure. The words alternate and must all be alike.

vsupply_demux vdd 0 {vdd}
vsupply_clock vdd_clock 0 {vdd}
vbench bench 0 {vdd}
vpd pd 0 0
vclockp clocksource_p 0 pulse(0 {vdd} 0 33.33p 33.33p 29.17p 125p)
vclockn clocksource_n 0 pulse(0 {vdd} 62.5p 33.33p 33.33p 29.17p 125p)
rclockp clocksource_p cmos_p 50
rclockn clocksource_n cmos_n 50
xclkbuf cmos_p cmos_n pd clk0 clk180 dclk0 dclk180 vdd_clock 0 clkbuf

* StrongARM clock loads, and the slicer stand-ins
vheldp held_p 0 {vdd-0.11}
vheldn held_n 0 {vdd-0.13}
xsa_even held_p held_n clk0 sa_even_p sa_even_n bench 0 strongarm
xsa_odd held_p held_n clk180 sa_odd_p sa_odd_n bench 0 strongarm
xbit_even clk0 bit_even bit_even_b bench 0 div2
xbit_odd clk180 bit_odd bit_odd_b bench 0 div2

* banks and dividers as in the lane
xdivider dclk180 clk2g rx_clk1g vdd 0 clkdiv
xeven bit_even dclk0 dclk0_b dclk180 dclk180_b clk2g rx_data0 rx_data2 rx_data4 rx_data6 vdd 0 demux4
xodd bit_odd dclk180 dclk180_b dclk180 dclk180 clk2g rx_data1 rx_data3 rx_data5 rx_data7 vdd 0 demux4
crx_clk1g rx_clk1g 0 1f

* wire loads
cw_cmos_p cmos_p 0 {cwire}
cw_cmos_n cmos_n 0 {cwire}
cw_clk0 clk0 0 {cwire}
cw_clk180 clk180 0 {cwire}
cw_dclk0 dclk0 0 {cwire}
cw_dclk180 dclk180 0 {cwire}
cw_dclk0_b dclk0_b 0 {cwire}
cw_dclk180_b dclk180_b 0 {cwire}
cw_clk2g clk2g 0 {cwire}
cw_bit_even bit_even 0 {cwire}
cw_bit_odd bit_odd 0 {cwire}
cw_sa_even_p sa_even_p 0 {cwire}
cw_sa_even_n sa_even_n 0 {cwire}
cw_sa_odd_p sa_odd_p 0 {cwire}
cw_sa_odd_n sa_odd_n 0 {cwire}

* The dividers have no reset, and with the clock still they give no operating point at the cold
* corners, so their state is set here. Newton's method still fails there on the whole bench, so a
* held-source transient is the fallback, as in the lane bench.
.ic v(xdivider.xdivide4.third)=0 v(xdivider.xdivide2.third)=0 v(xdivider.xdivide1.third)=0
+ v(xbit_even.third)=0 v(xbit_odd.third)=0
.options rshunt=1e10

.include $ROOT/lane/demux.spice
.tran 0.5p 9.5n

.control
set nomeasprint
optran 1 1 1 2p 20n 0
run
let half = v(vdd)[0] / 2

* load margins of each bank over 12 words
* early: from the last shift output settling to the load edge, late: from the load edge to the next
* shift moving the first output. Every output moves on every shift here.
let early_even = 1
let late_even = 1
let early_odd = 1
let late_odd = 1
let words = 0
let start = 3n
while words lt 12
    let load = 0
    meas tran load when v(xeven.load)=$&half rise=1 td=$&start
    let from = load - 125p
    let last = 0
    meas tran last when v(dclk0)=$&half rise=1 td=$&from
    let next = 0
    meas tran next when v(dclk0)=$&half rise=1 td=$&load
    let settled = 0
    let moved = 1
    let s = 0
    meas tran s when v(xeven.s0)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xeven.s1)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xeven.s2)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xeven.s3)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xeven.s0)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    meas tran s when v(xeven.s1)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    meas tran s when v(xeven.s2)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    meas tran s when v(xeven.s3)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    let early_even = min(early_even, load - settled)
    let late_even = min(late_even, moved - load)

    let load_odd = 0
    meas tran load_odd when v(xodd.load)=$&half rise=1 td=$&load
    let from = load_odd - 125p
    meas tran last when v(dclk180)=$&half rise=1 td=$&from
    meas tran next when v(dclk180)=$&half rise=1 td=$&load_odd
    let settled = 0
    let moved = 1
    meas tran s when v(xodd.s0)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xodd.s1)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xodd.s2)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xodd.s3)=$&half cross=1 td=$&last
    let settled = max(settled, s)
    meas tran s when v(xodd.s0)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    meas tran s when v(xodd.s1)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    meas tran s when v(xodd.s2)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    meas tran s when v(xodd.s3)=$&half cross=1 td=$&next
    let moved = min(moved, s)
    let early_odd = min(early_odd, load_odd - settled)
    let late_odd = min(late_odd, moved - load_odd)
    let start = load + 10p
    let words = words + 1
end
let early_even = early_even * 1e12
let late_even = late_even * 1e12
let early_odd = early_odd * 1e12
let late_odd = late_odd * 1e12

* words read 250 ps after each even load edge, all alike and alternating
let first = vector(8)
let wrong = 0
let words = 0
let start = 3n
while words lt 12
    meas tran load when v(xeven.load)=$&half rise=1 td=$&start
    let t = load + 250p
    let word = vector(8)
    let level = 0
    meas tran level find v(rx_data0) at=$&t
    let word[0] = level gt half
    meas tran level find v(rx_data1) at=$&t
    let word[1] = level gt half
    meas tran level find v(rx_data2) at=$&t
    let word[2] = level gt half
    meas tran level find v(rx_data3) at=$&t
    let word[3] = level gt half
    meas tran level find v(rx_data4) at=$&t
    let word[4] = level gt half
    meas tran level find v(rx_data5) at=$&t
    let word[5] = level gt half
    meas tran level find v(rx_data6) at=$&t
    let word[6] = level gt half
    meas tran level find v(rx_data7) at=$&t
    let word[7] = level gt half
    if words eq 0
        let first = word
    end
    let wrong = wrong + (mean(abs(word - first)) gt 0)
    let start = load + 10p
    let words = words + 1
end
* each bank's bits alternate
let alternating = (first[0] ne first[2]) and (first[2] ne first[4]) and (first[4] ne first[6])
let alternating = alternating and (first[1] ne first[3]) and (first[3] ne first[5]) and (first[5] ne first[7])

* clk2g_raw into the retiming flop on dclk180
meas tran raw when v(xdivider.clk2g_raw)=$&half cross=1 td=5n
let from = raw - 125p
meas tran last when v(dclk180)=$&half rise=1 td=$&from
meas tran next when v(dclk180)=$&half rise=1 td=$&raw
let retime_setup = (next - raw) * 1e12
let retime_hold = (raw - last) * 1e12

* setup and hold spacing of the enable transfers, worst over four changes of each
* Each flop's spacing runs from its last clock edge to the change and on to its next edge. The gate's
* enables must change after bank_clk rises, which shuts it, and settle before bank_clk falls.
set names = ( take even_retime odd_retime even_enable1 odd_enable1 )
set names = ( $names even_gate0 even_gate1 odd_gate0 odd_gate1 )
set datas = ( clk2g xeven.enable_early xodd.enable_early xeven.enable0_b xodd.enable0_b )
set datas = ( $datas xeven.enable0 xeven.enable1 xodd.enable0 xodd.enable1 )
set clocks = ( dclk180 dclk180_b dclk180 dclk0 dclk180 dclk0 dclk0 dclk180 dclk180 )
set setup_edges = ( rise rise rise rise rise fall fall fall fall )
let transfer = 1
while transfer le 9
    set name = $names[$&transfer]
    set data = $datas[$&transfer]
    set clock = $clocks[$&transfer]
    set edge = $setup_edges[$&transfer]
    let setup = 1
    let hold = 1
    let crossing = 1
    while crossing le 4
        meas tran change when v($data)=$&half cross=$&crossing td=5n
        let from = change - 125p
        meas tran last when v($clock)=$&half rise=1 td=$&from
        meas tran next when v($clock)=$&half $edge=1 td=$&change
        let setup = min(setup, next - change)
        let hold = min(hold, change - last)
        let crossing = crossing + 1
    end
    let setup_{$name} = setup * 1e12
    let hold_{$name} = hold * 1e12
    let transfer = transfer + 1
end

* supply current of the banks and dividers, and of clkbuf with its loads
meas tran demux avg i(vsupply_demux) from=3n
meas tran clock avg i(vsupply_clock) from=3n
let demux_ua = -demux * 1e6
let clock_ua = -clock * 1e6
print early_even late_even early_odd late_odd wrong alternating
print retime_setup retime_hold setup_take hold_take
print setup_even_retime hold_even_retime setup_odd_retime hold_odd_retime
print setup_even_enable1 hold_even_enable1 setup_odd_enable1 hold_odd_enable1
print setup_even_gate0 hold_even_gate0 setup_even_gate1 hold_even_gate1
print setup_odd_gate0 hold_odd_gate0 setup_odd_gate1 hold_odd_gate1
print demux_ua clock_ua
.endc
.end
