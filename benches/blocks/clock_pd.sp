* clock buffer power-down gating: pd toggles while clk0 is high
.param vcmclk={vdd-0.2}
.param tper=125p

vpi vddpi 0 {vdd}
vc2c vddc2c 0 {vdd}
vbuf vddbuf 0 {vdd}
vbias vddbias 0 {vdd}
vhalf half 0 {vdd/2}

vip sip 0 pulse({vcmclk-0.1} {vcmclk+0.1} 100p 20p 20p 42.5p {tper})
vin sin 0 pulse({vcmclk+0.1} {vcmclk-0.1} 100p 20p 20p 42.5p {tper})
vqp sqp 0 pulse({vcmclk-0.1} {vcmclk+0.1} {100p+tper/4} 20p 20p 42.5p {tper})
vqn sqn 0 pulse({vcmclk+0.1} {vcmclk-0.1} {100p+tper/4} 20p 20p 42.5p {tper})
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* register clock at 1 GHz from a logic driver, as rx_clk1g in the lane
vck sck 0 pulse({vdd} 0 300p 20p 20p 480p 1n)
rck sck code_clk 1k

* pd rises in the middle of a clk0 high phase and falls in the middle of a clk180 high phase,
* so an ungated AND would cut a pulse at both ends
vpd pd 0 pwl(0 0 2.19n 0 2.2n {vdd} 3.13n {vdd} 3.14n 0)

* bias cell on its own rail, its other outputs on their blocks' reference diodes
xbias ibc1 ibc2 ibc3 ible iblo ibde ibdo ibpi vddbias 0 bias
Nd1 ibc1 ibc1 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd2 ibc2 ibc2 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd3 ibc3 ibc3 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd4 ible ible 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd5 iblo iblo 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd6 ibde ibde 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd7 ibdo ibdo 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9

xpi ip in qp qn c0 c1 c2 c3 c4 c5 code_clk pop pon ibpi vddpi 0 pi
xc2c pop pon ibpi cp cn vddc2c 0 cml2cmos
xbuf cp cn pd clk0 clk180 dclk0 dclk180 vddbuf 0 clkbuf
cl0 clk0 0 1.5f
cl1 clk180 0 1.5f
cl2 dclk0 0 4f
cl3 dclk180 0 4f

.options rshunt=1e10
.tran 0.5p 4n
.control
run
let vh = v(half)[0]
let t1 = 1.5e-9
let t2 = 4e-9

* every high pulse of each clock from t1 to t2: count, narrowest and widest
* Each search starts from the last fall found and stops two periods before the run ends, so every
* measure finds its edge.
let tlast = t2 - 250e-12
foreach node clk0 clk180 dclk0 dclk180
  let count = 0
  let wmin = 1
  let wmax = 0
  let start = t1
  while start < tlast & count < 40
    let rk = -1
    let fk = -1
    meas tran rk when v($node)=$&vh rise=1 from=$&start
    meas tran fk when v($node)=$&vh fall=1 from=$&rk
    let w = fk - rk
    let count = count + 1
    if w < wmin
      let wmin = w
    end
    if w > wmax
      let wmax = w
    end
    let start = fk
  end
  let wminps = wmin*1e12
  let wmaxps = wmax*1e12
  echo "pulses_$node = $&count"
  echo "pulse_min_$node = $&wminps ps"
  echo "pulse_max_$node = $&wmaxps ps"
end

* gated clocks stay low while pd is high, after the pulse in flight
meas tran clk0_max_pd max v(clk0) from=2.3e-9 to=3.1e-9
meas tran clk180_max_pd max v(clk180) from=2.3e-9 to=3.1e-9
meas tran dclk0_min_pd min v(dclk0) from=2.3e-9 to=3.1e-9
meas tran dclk0_max_pd max v(dclk0) from=2.3e-9 to=3.1e-9
wrdata pd_wave.txt v(pd) v(clk0) v(clk180) v(dclk0) v(dclk180)
.endc
.end
