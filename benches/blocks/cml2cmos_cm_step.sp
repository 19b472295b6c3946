* cml2cmos and clkbuf through a common-mode step of the interpolator's output, every clk0 and clk180 period
* The interpolator's output is stood in for by a sine a side through its 200 ohm loads and 25 fF, with its
* common mode vdd - cmoff. The common mode steps up by cmstep at 2 ns and back at 3 ns, each in 20 ps,
* while the swing is held.
.param amp=20m
.param cmoff=0.055
.param cmstep=12m
.param tper=125p

* supplies, bias from its own rail
vc2c vddc2c 0 {vdd}
vbuf vddbuf 0 {vdd}
vbias vddbias 0 {vdd}
vhalf half 0 {vdd/2}

* interpolator's output
vcm cm 0 pwl(0 {vdd-cmoff} 2n {vdd-cmoff} 2.02n {vdd-cmoff+cmstep} 3n {vdd-cmoff+cmstep} 3.02n {vdd-cmoff})
vsp sp cm sin(0 {amp} {1/tper} 0 0 0)
vsn sn cm sin(0 {amp} {1/tper} 0 0 180)
rop sp pop {200*rspread}
ron sn pon {200*rspread}
cop pop 0 {25f*cspread}
con pon 0 {25f*cspread}

* bias cell, ib_pi on the interpolator's 4-fin reference diode and the other outputs on their blocks' diodes
xbias ibc1 ibc2 ibc3 ible iblo ibde ibdo ibpi vddbias 0 bias
Nref ibpi ibpi 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd1 ibc1 ibc1 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd2 ibc2 ibc2 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd3 ibc3 ibc3 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd4 ible ible 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd5 iblo iblo 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd6 ibde ibde 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd7 ibdo ibdo 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9

* converter and buffers with slicer and demux loads
xc2c pop pon ibpi cp cn vddc2c 0 cml2cmos
xbuf cp cn 0 clk0 clk180 dclk0 dclk180 vddbuf 0 clkbuf
cl0 clk0 0 1.5f
cl1 clk180 0 1.5f
cl2 dclk0 0 4f
cl3 dclk180 0 4f
cw1 pop 0 {cwire}
cw2 pon 0 {cwire}
cw3 cp 0 {cwire}
cw4 cn 0 {cwire}

.options rshunt=1e10
.tran 0.5p 4n
.control
run
let vh = v(half)[0]
let tper = 125e-12
let t0 = 1.25e-9
let tend = 3.75e-9

* every period from t0 on, each edge taken from the one before it
let lost = 0
let worst = 0
foreach node clk0 clk180
  let tprev = -1
  meas tran tprev when v($node)=$&vh rise=1 from=$&t0
  if tprev < 0
    echo "error: no $node edge after t0"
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
    if gap > 1.5*tper
      let lost = lost + 1
    end
    let tprev = tnext
    let edges = edges + 1
  end
  let gapmaxps = gapmax*1e12
  let gapminps = gapmin*1e12
  echo "edges_$node = $&edges"
  echo "period_max_$node = $&gapmaxps ps"
  echo "period_min_$node = $&gapminps ps"
  if gapmax - tper > worst
    let worst = gapmax - tper
  end
  if tper - gapmin > worst
    let worst = tper - gapmin
  end
end
let worstps = worst*1e12
echo "lost_edges = $&lost"
echo "period_error_worst_ps = $&worstps"

* clk180 after clk0 before the step
let r0 = -1
let r1 = -1
meas tran r0 when v(clk0)=$&vh rise=1 from=1.7e-9
meas tran r1 when v(clk180)=$&vh rise=1 from=$&r0
let spacing = (r1 - r0)*1e12
echo "clk180_after_clk0_ps = $&spacing"
.endc
.end
