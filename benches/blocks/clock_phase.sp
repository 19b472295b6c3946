* clock path phase against PI code, all 64 codes in one run
.param vcmclk={vdd-0.2}
.param tper=125p
.param settle=1.5n
* Each code is held for six periods, because cml2cmos settles for more than three periods after a
* code step at ss_cold and the edge in the last period would read early.
.param hold=750p
.param tedge=10p

* supplies, bias from its own rail so that block currents exclude it
vpi vddpi 0 {vdd}
vc2c vddc2c 0 {vdd}
vbuf vddbuf 0 {vdd}
vbias vddbias 0 {vdd}
vhalf half 0 {vdd/2}

* bench quadrature clocks, 50 ohm a side, Q lags I by a quarter period
vip sip 0 pulse({vcmclk-0.1} {vcmclk+0.1} 100p 20p 20p 42.5p {tper})
vin sin 0 pulse({vcmclk+0.1} {vcmclk-0.1} 100p 20p 20p 42.5p {tper})
vqp sqp 0 pulse({vcmclk-0.1} {vcmclk+0.1} {100p+tper/4} 20p 20p 42.5p {tper})
vqn sqn 0 pulse({vcmclk+0.1} {vcmclk-0.1} {100p+tper/4} 20p 20p 42.5p {tper})
rip sip ip 50
rin sin in 50
rqp sqp qp 50
rqn sqn qn 50

* code counts up by one every hold time after settle
vc0 c0 0 pulse(0 {vdd} {settle+hold-tedge/2} {tedge} {tedge} {hold-tedge} {2*hold})
vc1 c1 0 pulse(0 {vdd} {settle+2*hold-tedge/2} {tedge} {tedge} {2*hold-tedge} {4*hold})
vc2 c2 0 pulse(0 {vdd} {settle+4*hold-tedge/2} {tedge} {tedge} {4*hold-tedge} {8*hold})
vc3 c3 0 pulse(0 {vdd} {settle+8*hold-tedge/2} {tedge} {tedge} {8*hold-tedge} {16*hold})
vc4 c4 0 pulse(0 {vdd} {settle+16*hold-tedge/2} {tedge} {tedge} {16*hold-tedge} {32*hold})
vc5 c5 0 pulse(0 {vdd} {settle+32*hold-tedge/2} {tedge} {tedge} {32*hold-tedge} {64*hold})
vpd pd 0 0

* register clock from a logic driver, falling 95 ps after each code change. It falls from the start, so
* code 0 is loaded at power-up and settles as long as before the register was added.
vck sck 0 pulse({vdd} 0 {settle+95p-2*hold} 20p 20p {hold/2-20p} {hold})
rck sck code_clk 1k

* bias cell on its own rail, its other outputs on their blocks' reference diodes
xbias ibc1 ibc2 ibc3 ible iblo ibde ibdo ibpi vddbias 0 bias
Nd1 ibc1 ibc1 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd2 ibc2 ibc2 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd3 ibc3 ibc3 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd4 ible ible 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd5 iblo iblo 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd6 ibde ibde 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd7 ibdo ibdo 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9

* clock path with slicer and demux loads
xpi ip in qp qn c0 c1 c2 c3 c4 c5 code_clk pop pon ibpi vddpi 0 pi
xc2c pop pon ibpi cp cn vddc2c 0 cml2cmos
xbuf cp cn pd clk0 clk180 dclk0 dclk180 vddbuf 0 clkbuf
cl0 clk0 0 1.5f
cl1 clk180 0 1.5f
cl2 dclk0 0 4f
cl3 dclk180 0 4f

.options rshunt=1e10
.tran 0.5p 49.5n
.control
run
let vh = v(half)[0]
let t0 = 1.5e-9
let hold = 750e-12
let tper = 125e-12
let lsb = tper/64

* I clock reference crossing at the pins
let tref = -1
meas tran tref when v(ip)=v(in) rise=5
if tref < 0
  echo "error: no I clock crossing"
  quit 1
end

* clk0 rising edge in the last period of every code
let phase = vector(64)
let k = 0
while k < 64
  let from = t0 + (k+1)*hold - tper - 15e-12
  let to = t0 + (k+1)*hold
  let te = -1
  meas tran te when v(clk0)=$&vh rise=1 from=$&from to=$&to
  if te < 0
    echo "error: no clk0 edge at code $&k"
    quit 1
  end
  let dt = te - tref
  let phase[k] = dt - tper*floor(dt/tper)
  let k = k + 1
end

* every clk0 and clk180 period from the first code to the last
* A code step disturbs the interpolator's common mode, and a clock that drops or adds an edge there
* would slip the dividers, so each edge is taken from the one before it, not from a window per code.
let tend = t0 + 64*hold - tper
let slipped = 0
foreach node clk0 clk180
  let tprev = -1
  meas tran tprev when v($node)=$&vh rise=1 from=$&t0
  if tprev < 0
    echo "error: no $node edge after the settling time"
    quit 1
  end
  let edges = 1
  let gapmax = 0
  let gapmin = 1
  while tprev < tend
    let tfrom = tprev + 10e-12
    let tnext = -1
    meas tran tnext when v($node)=$&vh rise=1 from=$&tfrom
    if tnext < 0
      echo "error: $node stops after $&tprev s"
      quit 1
    end
    let gap = tnext - tprev
    if gap > gapmax
      let gapmax = gap
    end
    if gap < gapmin
      let gapmin = gap
    end
    let tprev = tnext
    let edges = edges + 1
  end
  let gapmaxps = gapmax*1e12
  let gapminps = gapmin*1e12
  echo "edges_$node = $&edges"
  echo "period_max_$node = $&gapmaxps ps"
  echo "period_min_$node = $&gapminps ps"
  if gapmax > 1.5*tper
    let slipped = 1
  end
  if gapmin < 0.5*tper
    let slipped = 1
  end
end

* unwrap, then steps, DNL and INL in codes
let k = 1
while k < 64
  while phase[k] < phase[k-1] - tper/2
    let phase[k] = phase[k] + tper
  end
  let k = k + 1
end
let step = (phase[63] - phase[0])/63
let lsbmeas = (phase[63] - phase[0] + lsb)/64
let dnlmax = 0
let dnlmin = 0
let mono = 1
let k = 1
while k < 65
  if k < 64
    let d = (phase[k] - phase[k-1])/lsb - 1
  else
    let d = (phase[0] + tper - phase[63])/lsb - 1
  end
  if d > dnlmax
    let dnlmax = d
  end
  if d < dnlmin
    let dnlmin = d
  end
  if d <= -1
    let mono = 0
  end
  let k = k + 1
end
let inl = vector(64)
let k = 0
while k < 64
  let inl[k] = (phase[k] - phase[0])/lsb - k
  let k = k + 1
end
let inl = inl - mean(inl)
let inlworst = 0
let k = 0
while k < 64
  if abs(inl[k]) > inlworst
    let inlworst = abs(inl[k])
  end
  let k = k + 1
end
let dnlworst = dnlmax
if -dnlmin > dnlworst
  let dnlworst = -dnlmin
end

* decoder: units on the Q pair at each code. Unit j = 4a + b is on Q when x or both y and z are high,
* with its x, y and z wired from these nets as in the interpolator's unit array.
compose xsel values 3 3 3 3 4 4 4 4 5 5 5 5 0 0 0 2
compose ysel values 1 1 1 1 3 3 3 3 4 4 4 4 5 5 5 0
compose zsel values 6 7 8 0 6 7 8 0 6 7 8 0 6 7 8 0
let level = vector(9)
let onq = vector(1024)
let k = 0
while k < 64
  let ts = t0 + (k+1)*hold - 20e-12
  let level[0] = 0
  let level[1] = 1
  let j = 2
  foreach net xpi.x15 xpi.h1 xpi.h2 xpi.h3 xpi.l1 xpi.l2 xpi.l3
    let bit = -1
    meas tran bit find v($net) at=$&ts
    if bit < -0.5
      echo "error: no level on $net at code $&k"
      quit 1
    end
    if bit > vh
      let level[j] = 1
    else
      let level[j] = 0
    end
    let j = j + 1
  end
  let j = 0
  while j < 16
    let x = level[xsel[j]]
    let y = level[ysel[j]]
    let z = level[zsel[j]]
    if x + y*z > 0
      let onq[16*k + j] = 1
    else
      let onq[16*k + j] = 0
    end
    let j = j + 1
  end
  let k = k + 1
end
let movedmax = 0
let k = 0
while k < 64
  let next = k + 1 - 64*floor((k + 1)/64)
  let moved = 0
  let j = 0
  while j < 16
    let moved = moved + abs(onq[16*k + j] - onq[16*next + j])
    let j = j + 1
  end
  if moved > movedmax
    let movedmax = moved
  end
  let k = k + 1
end
echo "units_moved_per_step_max = $&movedmax"

echo "code  phase_ps  inl_lsb"
let k = 0
while k < 64
  let pps = phase[k]*1e12
  let il = inl[k]
  echo "phase_code$&k = $&pps ps, inl = $&il"
  let k = k + 1
end
let delay0 = phase[0]*1e12
let stepps = step*1e12
echo "delay_code0_ps = $&delay0"
echo "step_ps = $&stepps"
echo "dnl_worst_lsb = $&dnlworst"
echo "dnl_max_lsb = $&dnlmax"
echo "dnl_min_lsb = $&dnlmin"
echo "inl_worst_lsb = $&inlworst"
echo "monotonic = $&mono"
if slipped > 0
  echo "error: a clock period outside half to one and a half periods"
  quit 1
end
.endc
.end
