dff at 8 GHz with a PRBS7 pattern
* Clock edges cross vdd/2 at 100 ps + k 125 ps, data changes halfway between them.

vsupply vdd 0 {vdd}
vbench bench 0 {vdd}
vclk clk 0 pulse(0 {vdd} 92.5p 15p 15p 47.5p 125p)
vdata data 0 pwl(
+ 0.0p 0 905.0p 0 920.0p {vdd} 1030.0p {vdd}
+ 1045.0p 0 1655.0p 0 1670.0p {vdd} 1905.0p {vdd}
+ 1920.0p 0 2405.0p 0 2420.0p {vdd} 2530.0p {vdd}
+ 2545.0p 0 2655.0p 0 2670.0p {vdd} 2780.0p {vdd}
+ 2795.0p 0 3155.0p 0 3170.0p {vdd} 3655.0p {vdd}
+ 3670.0p 0 3905.0p 0 3920.0p {vdd} 4030.0p {vdd}
+ 4045.0p 0 4405.0p 0 4420.0p {vdd} 4530.0p {vdd}
+ 4545.0p 0 4655.0p 0 4670.0p {vdd} 4905.0p {vdd}
+ 4920.0p 0 5155.0p 0 5170.0p {vdd} 5530.0p {vdd}
+ 5545.0p 0 5655.0p 0 5670.0p {vdd} 5780.0p {vdd}
+ 5795.0p 0 5905.0p 0 5920.0p {vdd} 6030.0p {vdd}
+ 6045.0p 0 6280.0p 0 6295.0p {vdd} 6905.0p {vdd}
+ 6920.0p 0 7030.0p 0 7045.0p {vdd} 7155.0p {vdd}
+ 7170.0p 0 7655.0p 0 7670.0p {vdd} 8030.0p {vdd}
+ 8045.0p 0)

xdut data clk q vdd 0 dff
xload q clk qnext bench 0 dff

.tran 0.5p 8225p

.control
run
let half = v(vdd)[0] / 2
let expect = vector(64)
compose expect values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
let errors = 0
let tcq_rise = 0
let tcq_fall = 0
let glitch = 0
let k = 2
while k lt 64
  let edge = 100p + k * 125p
  let t = edge + 90p
  let level = 0
  meas tran level find v(q) at=$&t
  if (level gt half) ne (expect[k - 1] gt 0.5)
    let errors = errors + 1
  end
  if (expect[k - 1] eq expect[k - 2]) and (expect[k - 1] lt 0.5)
    let peak = 0
    meas tran peak max v(q) from=$&edge to=$&t
    let glitch = max(glitch, peak * 1e3)
  end
  let before = 0
  meas tran before find v(q) at=$&edge
  if (expect[k - 1] ne expect[k - 2]) and ((before gt half) ne (level gt half))
    let crossing = 0
    meas tran crossing when v(q)=$&half td=$&edge
    let delay = (crossing - edge) * 1e12
    if expect[k - 1] gt 0.5
      let tcq_rise = max(tcq_rise, delay)
    else
      let tcq_fall = max(tcq_fall, delay)
    end
  end
  let k = k + 1
end
let bits = 64 - 2

* the charge that the clock input draws on rising edges counts, as a real driver takes it from vdd
let drawn = (abs(i(vclk)) - i(vclk)) / 2
meas tran supply avg i(vsupply)
meas tran clock avg drawn
let supply_ua = (clock - supply) * 1e6
print errors bits tcq_rise tcq_fall glitch supply_ua
.endc
.end
