* clock path duty cycle, skew, edges, delay and supply current at one code
.param code=0
.param vcmclk={vdd-0.2}
.param tper=125p

* supplies, bias from its own rail so that block currents exclude it
vpi vddpi 0 {vdd}
vc2c vddc2c 0 {vdd}
vbuf vddbuf 0 {vdd}
vbias vddbias 0 {vdd}
vhalf half 0 {vdd/2}
vlow low 0 {0.2*vdd}
vhigh high 0 {0.8*vdd}

* bench quadrature clocks, 50 ohm a side
vip sip 0 pulse({vcmclk-0.1} {vcmclk+0.1} 100p 20p 20p 42.5p {tper})
vin sin 0 pulse({vcmclk+0.1} {vcmclk-0.1} 100p 20p 20p 42.5p {tper})
vqp sqp 0 pulse({vcmclk-0.1} {vcmclk+0.1} {100p+tper/4} 20p 20p 42.5p {tper})
vqn sqn 0 pulse({vcmclk+0.1} {vcmclk-0.1} {100p+tper/4} 20p 20p 42.5p {tper})
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* static code
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* register clock at 1 GHz from a logic driver, as rx_clk1g in the lane
vck sck 0 pulse({vdd} 0 300p 20p 20p 480p 1n)
rck sck code_clk 1k

vpd pd 0 0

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
.tran 0.5p 3n
.control
run
let vh = v(half)[0]
let vdd_now = 2*vh
let vl = v(low)[0]
let vu = v(high)[0]
let tper = 125e-12
let t1 = 1.75e-9
let t2 = 3e-9

* supply current over ten periods
meas tran i_pi avg i(vpi) from=$&t1 to=$&t2
meas tran i_c2c avg i(vc2c) from=$&t1 to=$&t2
meas tran i_buf avg i(vbuf) from=$&t1 to=$&t2
let i_total_ma = -(i_pi + i_c2c + i_buf)*1e3
let i_pi_ma = -i_pi*1e3
let i_c2c_ma = -i_c2c*1e3
let i_buf_ma = -i_buf*1e3
echo "i_pi_ma = $&i_pi_ma"
echo "i_cml2cmos_ma = $&i_c2c_ma"
echo "i_clkbuf_ma = $&i_buf_ma"
echo "i_clock_total_ma = $&i_total_ma"

* each stage's crossing after the I clock's, chained for the absolute delay
let tref = -1
meas tran tref when v(ip)=v(in) rise=1 from=2e-9
let ta = -1
let tb = -1
let tc = -1
let td = -1
meas tran ta when v(xpi.isp)=v(xpi.isn) rise=1 from=$&tref
meas tran tb when v(pop)=v(pon) rise=1 from=$&ta
meas tran tc when v(cp)=$&vh rise=1 from=$&tb
meas tran td when v(clk0)=$&vh rise=1 from=$&tc
if td < 0
  echo "error: a stage crossing was not found"
  quit 1
end
let d_sign = (ta - tref)*1e12
let d_core = (tb - ta)*1e12
let d_c2c = (tc - tb)*1e12
let d_buf = (td - tc)*1e12
let d_total = (td - tref)*1e12
echo "delay_sign_buffer_ps = $&d_sign"
echo "delay_pi_core_ps = $&d_core"
echo "delay_cml2cmos_ps = $&d_c2c"
echo "delay_clkbuf_ps = $&d_buf"
echo "delay_pins_to_clk0_ps = $&d_total"

* headroom: lowest tail drain and largest load drop over the window
meas tran vtail_sign_min min v(xpi.i_tail) from=$&t1 to=$&t2
meas tran vtail_unit_min min v(xpi.xu_0_.s) from=$&t1 to=$&t2
echo "vds_sign_tail_min_v = $&vtail_sign_min"
echo "vds_unit_tail_min_v = $&vtail_unit_min"
meas tran vsign_out_min min v(xpi.isp) from=$&t1 to=$&t2
meas tran vpi_out_min min v(pop) from=$&t1 to=$&t2
let drop_sign = vdd_now - vsign_out_min
let drop_core = vdd_now - vpi_out_min
echo "load_drop_sign_buffer_v = $&drop_sign"
echo "load_drop_pi_core_v = $&drop_core"

* duty cycle over eight periods, averaged
foreach node cp cn clk0 clk180 dclk0 dclk180
  let r1 = -1
  let f1 = -1
  let r9 = -1
  meas tran r1 when v($node)=$&vh rise=1 from=$&t1
  meas tran f1 when v($node)=$&vh fall=1 from=$&r1
  meas tran r9 when v($node)=$&vh rise=9 from=$&t1
  if r9 < 0
    echo "error: no edges on $node"
    quit 1
  end
  let per = (r9 - r1)/8
  let hsum = 0
  let k = 1
  while k < 9
    let rk = -1
    let fk = -1
    meas tran rk when v($node)=$&vh rise=$&k from=$&t1
    meas tran fk when v($node)=$&vh fall=1 from=$&rk
    let hsum = hsum + fk - rk
    let k = k + 1
  end
  let duty = 100*hsum/8/per
  let perps = per*1e12
  echo "duty_$node = $&duty %"
  echo "period_$node = $&perps ps"
end

* edges, 20 to 80 percent
foreach node clk0 clk180 dclk0 dclk180
  meas tran tr_a when v($node)=$&vl rise=2 from=$&t1
  meas tran tr_b when v($node)=$&vu rise=1 from=$&tr_a
  meas tran tf_a when v($node)=$&vu fall=2 from=$&t1
  meas tran tf_b when v($node)=$&vl fall=1 from=$&tf_a
  let trise = (tr_b - tr_a)*1e12
  let tfall = (tf_b - tf_a)*1e12
  echo "rise_2080_$node = $&trise ps"
  echo "fall_2080_$node = $&tfall ps"
end

* complementary skew: clk0 rise against clk180 fall and the reverse
let ra = -1
let fb = -1
let fa = -1
let rb = -1
meas tran ra when v(clk0)=$&vh rise=3 from=$&t1
let ra0 = ra - 40e-12
meas tran fb when v(clk180)=$&vh fall=1 from=$&ra0
meas tran fa when v(clk0)=$&vh fall=3 from=$&t1
let fa0 = fa - 40e-12
meas tran rb when v(clk180)=$&vh rise=1 from=$&fa0
let skew_r = (fb - ra)*1e12
let skew_f = (rb - fa)*1e12
echo "skew_clk0_rise_clk180_fall_ps = $&skew_r"
echo "skew_clk0_fall_clk180_rise_ps = $&skew_f"
.endc
.end
