load window of the demux banks against the clkdiv load edge
* The banks take their load clock from the bench, and its rising edge moves 2 ps later on each
* word, from 0 to 78 ps after a dclk180 edge. The words that come out right give the window at
* the load_clk pin, and a clkdiv beside them gives the real clk2g delay at the same corner.

vsupply vdd 0 {vdd}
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
+ 12522.5p 0 12632.5p 0 12647.5p {vdd} 12882.5p {vdd}
+ 12897.5p 0 13132.5p 0 13147.5p {vdd} 13507.5p {vdd}
+ 13522.5p 0 13632.5p 0 13647.5p {vdd} 13757.5p {vdd}
+ 13772.5p 0 13882.5p 0 13897.5p {vdd} 14007.5p {vdd}
+ 14022.5p 0 14257.5p 0 14272.5p {vdd} 14882.5p {vdd}
+ 14897.5p 0 15007.5p 0 15022.5p {vdd} 15132.5p {vdd}
+ 15147.5p 0 15632.5p 0 15647.5p {vdd} 16007.5p {vdd}
+ 16022.5p 0 16382.5p 0 16397.5p {vdd} 16507.5p {vdd}
+ 16522.5p 0 16757.5p 0 16772.5p {vdd} 16882.5p {vdd}
+ 16897.5p 0 17132.5p 0 17147.5p {vdd} 17382.5p {vdd}
+ 17397.5p 0 17507.5p 0 17522.5p {vdd} 17757.5p {vdd}
+ 17772.5p 0 17882.5p 0 17897.5p {vdd} 18007.5p {vdd}
+ 18022.5p 0 18132.5p 0 18147.5p {vdd} 18382.5p {vdd}
+ 18397.5p 0 18507.5p 0 18522.5p {vdd} 19007.5p {vdd}
+ 19022.5p 0 19132.5p 0 19147.5p {vdd} 19382.5p {vdd}
+ 19397.5p 0 19757.5p 0 19772.5p {vdd} 20007.5p {vdd}
+ 20022.5p 0 20132.5p 0 20147.5p {vdd} 20257.5p {vdd}
+ 20272.5p 0 20507.5p 0 20522.5p {vdd} 20632.5p {vdd}
+ 20647.5p 0 20757.5p 0 20772.5p {vdd} 21132.5p {vdd}
+ 21147.5p 0 21257.5p 0 21272.5p {vdd} 21632.5p {vdd}
+ 21647.5p 0 21882.5p 0 21897.5p {vdd} 22132.5p {vdd}
+ 22147.5p 0 22382.5p 0 22397.5p {vdd} 22507.5p {vdd}
+ 22522.5p 0 22632.5p 0 22647.5p {vdd} 22757.5p {vdd}
+ 22772.5p 0 22882.5p 0 22897.5p {vdd} 23007.5p {vdd}
+ 23022.5p 0)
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
+ 12335.0p 0 12570.0p 0 12585.0p {vdd} 12695.0p {vdd}
+ 12710.0p 0 12820.0p 0 12835.0p {vdd} 13195.0p {vdd}
+ 13210.0p 0 13320.0p 0 13335.0p {vdd} 13695.0p {vdd}
+ 13710.0p 0 13945.0p 0 13960.0p {vdd} 14195.0p {vdd}
+ 14210.0p 0 14445.0p 0 14460.0p {vdd} 14570.0p {vdd}
+ 14585.0p 0 14695.0p 0 14710.0p {vdd} 14820.0p {vdd}
+ 14835.0p 0 14945.0p 0 14960.0p {vdd} 15070.0p {vdd}
+ 15085.0p 0 15195.0p 0 15210.0p {vdd} 16070.0p {vdd}
+ 16085.0p 0 16820.0p 0 16835.0p {vdd} 16945.0p {vdd}
+ 16960.0p 0 17570.0p 0 17585.0p {vdd} 17820.0p {vdd}
+ 17835.0p 0 18320.0p 0 18335.0p {vdd} 18445.0p {vdd}
+ 18460.0p 0 18570.0p 0 18585.0p {vdd} 18695.0p {vdd}
+ 18710.0p 0 19070.0p 0 19085.0p {vdd} 19570.0p {vdd}
+ 19585.0p 0 19820.0p 0 19835.0p {vdd} 19945.0p {vdd}
+ 19960.0p 0 20320.0p 0 20335.0p {vdd} 20445.0p {vdd}
+ 20460.0p 0 20570.0p 0 20585.0p {vdd} 20820.0p {vdd}
+ 20835.0p 0 21070.0p 0 21085.0p {vdd} 21445.0p {vdd}
+ 21460.0p 0 21570.0p 0 21585.0p {vdd} 21695.0p {vdd}
+ 21710.0p 0 21820.0p 0 21835.0p {vdd} 21945.0p {vdd}
+ 21960.0p 0 22195.0p 0 22210.0p {vdd} 22820.0p {vdd}
+ 22835.0p 0 22945.0p 0 22960.0p {vdd} 23070.0p {vdd}
+ 23085.0p 0)
vload load_clk 0 pwl(
+ 0 0 2155.0p 0 2170.0p {vdd} 2405.0p {vdd}
+ 2420.0p 0 2657.0p 0 2672.0p {vdd} 2907.0p {vdd}
+ 2922.0p 0 3159.0p 0 3174.0p {vdd} 3409.0p {vdd}
+ 3424.0p 0 3661.0p 0 3676.0p {vdd} 3911.0p {vdd}
+ 3926.0p 0 4163.0p 0 4178.0p {vdd} 4413.0p {vdd}
+ 4428.0p 0 4665.0p 0 4680.0p {vdd} 4915.0p {vdd}
+ 4930.0p 0 5167.0p 0 5182.0p {vdd} 5417.0p {vdd}
+ 5432.0p 0 5669.0p 0 5684.0p {vdd} 5919.0p {vdd}
+ 5934.0p 0 6171.0p 0 6186.0p {vdd} 6421.0p {vdd}
+ 6436.0p 0 6673.0p 0 6688.0p {vdd} 6923.0p {vdd}
+ 6938.0p 0 7175.0p 0 7190.0p {vdd} 7425.0p {vdd}
+ 7440.0p 0 7677.0p 0 7692.0p {vdd} 7927.0p {vdd}
+ 7942.0p 0 8179.0p 0 8194.0p {vdd} 8429.0p {vdd}
+ 8444.0p 0 8681.0p 0 8696.0p {vdd} 8931.0p {vdd}
+ 8946.0p 0 9183.0p 0 9198.0p {vdd} 9433.0p {vdd}
+ 9448.0p 0 9685.0p 0 9700.0p {vdd} 9935.0p {vdd}
+ 9950.0p 0 10187.0p 0 10202.0p {vdd} 10437.0p {vdd}
+ 10452.0p 0 10689.0p 0 10704.0p {vdd} 10939.0p {vdd}
+ 10954.0p 0 11191.0p 0 11206.0p {vdd} 11441.0p {vdd}
+ 11456.0p 0 11693.0p 0 11708.0p {vdd} 11943.0p {vdd}
+ 11958.0p 0 12195.0p 0 12210.0p {vdd} 12445.0p {vdd}
+ 12460.0p 0 12697.0p 0 12712.0p {vdd} 12947.0p {vdd}
+ 12962.0p 0 13199.0p 0 13214.0p {vdd} 13449.0p {vdd}
+ 13464.0p 0 13701.0p 0 13716.0p {vdd} 13951.0p {vdd}
+ 13966.0p 0 14203.0p 0 14218.0p {vdd} 14453.0p {vdd}
+ 14468.0p 0 14705.0p 0 14720.0p {vdd} 14955.0p {vdd}
+ 14970.0p 0 15207.0p 0 15222.0p {vdd} 15457.0p {vdd}
+ 15472.0p 0 15709.0p 0 15724.0p {vdd} 15959.0p {vdd}
+ 15974.0p 0 16211.0p 0 16226.0p {vdd} 16461.0p {vdd}
+ 16476.0p 0 16713.0p 0 16728.0p {vdd} 16963.0p {vdd}
+ 16978.0p 0 17215.0p 0 17230.0p {vdd} 17465.0p {vdd}
+ 17480.0p 0 17717.0p 0 17732.0p {vdd} 17967.0p {vdd}
+ 17982.0p 0 18219.0p 0 18234.0p {vdd} 18469.0p {vdd}
+ 18484.0p 0 18721.0p 0 18736.0p {vdd} 18971.0p {vdd}
+ 18986.0p 0 19223.0p 0 19238.0p {vdd} 19473.0p {vdd}
+ 19488.0p 0 19725.0p 0 19740.0p {vdd} 19975.0p {vdd}
+ 19990.0p 0 20227.0p 0 20242.0p {vdd} 20477.0p {vdd}
+ 20492.0p 0 20729.0p 0 20744.0p {vdd} 20979.0p {vdd}
+ 20994.0p 0 21231.0p 0 21246.0p {vdd} 21481.0p {vdd}
+ 21496.0p 0 21733.0p 0 21748.0p {vdd} 21983.0p {vdd}
+ 21998.0p 0)

xeven din_even dclk0 load_clk rx_data0 rx_data2 rx_data4 rx_data6 vdd 0 demux4
xodd din_odd dclk180 load_clk rx_data1 rx_data3 rx_data5 rx_data7 vdd 0 demux4

* clkdiv with the two bank load buffers as its load
xdivider dclk180 clk2g rx_clk1g vdd 0 clkdiv
xload_even clk2g load_even load_even_b bench 0 dmx_buf
xload_odd clk2g load_odd load_odd_b bench 0 dmx_buf

.include $ROOT/lane/demux.spice
.tran 0.5p 22362.5p

.control
set nomeasprint
run
let half = v(vdd)[0] / 2
let sent = vector(368)
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0

* one word from each load edge, read 200 ps after it
let received = vector(320)
let word = 0
while word lt 40
    let t = (2362.5 + 502 * word) * 1e-12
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
    let word = word + 1
end

* offset with the fewest errors, then the words that come out right at it
let errors = 320
let offset = -1
let shift = 0
while shift lt 48
    let last = shift + 319
    let wrong = 320 * mean(abs(received - sent[shift, last]))
    if wrong lt errors
        let errors = wrong
        let offset = shift
    end
    let shift = shift + 1
end
* longest run of right words, since a wrong load can still give a right word by chance
let run_start = 0
let run_length = 0
let best_start = 0
let best_length = 0
let word = 0
while word lt 40
    let low = 8 * word
    let high = low + 7
    let wrong = 8 * mean(abs(received[low, high] - sent[offset + low, offset + high]))
    if wrong eq 0
        if run_length eq 0
            let run_start = word
        end
        let run_length = run_length + 1
        if run_length gt best_length
            let best_length = run_length
            let best_start = run_start
        end
    else
        let run_length = 0
    end
    let word = word + 1
end
let window_low = 2 * best_start
let window_high = 2 * (best_start + best_length - 1)

* clk2g delay from dclk180 at the same corner
meas tran clk2g_rise when v(clk2g)=$&half rise=1 td=6n
let edge = 162.5p + 125p * floor((clk2g_rise - 162.5p) / 125p)
let clk2g_delay = (clk2g_rise - edge) * 1e12
let margin_early = clk2g_delay - window_low
let margin_late = window_high - clk2g_delay
print offset best_length window_low window_high clk2g_delay margin_early margin_late
.endc
.end
