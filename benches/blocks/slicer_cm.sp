* slicer input common mode range: +-2 mV alternating each cycle at common modes from vdd-0.5 V to vdd

.param rla=400

* slicer with its latch, loaded as in the lane by the demux's first flip-flop on q and a wire on qb
.subckt harness inp inn clk dclk q qb vsa vsr vnext vss
xsa inp inn clk outp outn vsa vss strongarm
xsr outn outp q qb vsr vss sr_latch
cwp outp vss {cwire}
cwn outn vss {cwire}
cq q vss {cwire}
xnext q dclk shifted vnext vss dff
cshifted shifted vss {cwire}
cqb qb vss {cwire}
.ends

* clock buffer stand-in, its last inverter as clkbuf's 5/5 driver
.subckt clkdrive in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nn2 out mid vss vss nmos_lvt l=20n nfin=5 nf=1 asej=4590e-18 adej=4590e-18 psej=338e-9 pdej=338e-9
Np2 out mid vdd vdd pmos_lvt l=20n nfin=5 nf=1 asej=4590e-18 adej=4590e-18 psej=338e-9 pdej=338e-9
.ends

* LA output stand-in: 400 ohm and 2 fF per side
.subckt ladrive vp vn inp inn vss
rp vp inp {rla}
rn vn inn {rla}
cp inp vss 2f
cn inn vss 2f
.ends

vdd vdd 0 {vdd}

* clk falls near 115 ps and rises 62.5 ps later, every 125 ps
vclk clkraw 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
xdrv clkraw clkd vdd 0 clkdrive

* one driver for every four slicers keeps the clock edge near 15 ps
xdrv2 clkraw clke vdd 0 clkdrive

* the flip-flops' clock from a driver of its own, as dclk0 in the lane
xdrv3 clkraw dclk vdd 0 clkdrive

* common mode vdd-0.50
vp0 p0 0 pulse('vdd-0.5+0.001' 'vdd-0.5-0.001' 120p 10p 10p 115p 250p)
vn0 n0 0 pulse('vdd-0.5-0.001' 'vdd-0.5+0.001' 120p 10p 10p 115p 250p)
xla0 p0 n0 inp0 inn0 0 ladrive
xslice0 inp0 inn0 clkd dclk q0 qb0 vdd vdd vdd 0 harness

* common mode vdd-0.45
vp1 p1 0 pulse('vdd-0.45+0.001' 'vdd-0.45-0.001' 120p 10p 10p 115p 250p)
vn1 n1 0 pulse('vdd-0.45-0.001' 'vdd-0.45+0.001' 120p 10p 10p 115p 250p)
xla1 p1 n1 inp1 inn1 0 ladrive
xslice1 inp1 inn1 clkd dclk q1 qb1 vdd vdd vdd 0 harness

* common mode vdd-0.40
vp2 p2 0 pulse('vdd-0.4+0.001' 'vdd-0.4-0.001' 120p 10p 10p 115p 250p)
vn2 n2 0 pulse('vdd-0.4-0.001' 'vdd-0.4+0.001' 120p 10p 10p 115p 250p)
xla2 p2 n2 inp2 inn2 0 ladrive
xslice2 inp2 inn2 clkd dclk q2 qb2 vdd vdd vdd 0 harness

* common mode vdd-0.35
vp3 p3 0 pulse('vdd-0.35+0.001' 'vdd-0.35-0.001' 120p 10p 10p 115p 250p)
vn3 n3 0 pulse('vdd-0.35-0.001' 'vdd-0.35+0.001' 120p 10p 10p 115p 250p)
xla3 p3 n3 inp3 inn3 0 ladrive
xslice3 inp3 inn3 clkd dclk q3 qb3 vdd vdd vdd 0 harness

* common mode vdd-0.30
vp4 p4 0 pulse('vdd-0.3+0.001' 'vdd-0.3-0.001' 120p 10p 10p 115p 250p)
vn4 n4 0 pulse('vdd-0.3-0.001' 'vdd-0.3+0.001' 120p 10p 10p 115p 250p)
xla4 p4 n4 inp4 inn4 0 ladrive
xslice4 inp4 inn4 clke dclk q4 qb4 vdd vdd vdd 0 harness

* common mode vdd-0.20
vp5 p5 0 pulse('vdd-0.2+0.001' 'vdd-0.2-0.001' 120p 10p 10p 115p 250p)
vn5 n5 0 pulse('vdd-0.2-0.001' 'vdd-0.2+0.001' 120p 10p 10p 115p 250p)
xla5 p5 n5 inp5 inn5 0 ladrive
xslice5 inp5 inn5 clke dclk q5 qb5 vdd vdd vdd 0 harness

* common mode vdd-0.08
vp6 p6 0 pulse('vdd-0.08+0.001' 'vdd-0.08-0.001' 120p 10p 10p 115p 250p)
vn6 n6 0 pulse('vdd-0.08-0.001' 'vdd-0.08+0.001' 120p 10p 10p 115p 250p)
xla6 p6 n6 inp6 inn6 0 ladrive
xslice6 inp6 inn6 clke dclk q6 qb6 vdd vdd vdd 0 harness

* common mode vdd-0.00
vp7 p7 0 pulse('vdd-0.0+0.001' 'vdd-0.0-0.001' 120p 10p 10p 115p 250p)
vn7 n7 0 pulse('vdd-0.0-0.001' 'vdd-0.0+0.001' 120p 10p 10p 115p 250p)
xla7 p7 n7 inp7 inn7 0 ladrive
xslice7 inp7 inn7 clke dclk q7 qb7 vdd vdd vdd 0 harness

.tran 0.5p 2.8n

.control
run
let vmax = maximum(v(vdd))
let bad = vector(8)*0
let unsettled = vector(8)*0
let k = 1
while k < 19
  let tclk = 100e-12 + k*125e-12
  let tr = 0
  meas tran tr when v(clkd)=$&vmax/2 rise=1 from=$&tclk
  let tsample = tr + 61e-12
  let want = 1 - (floor(k/2)*2 = k)
  let j = 0
  while j < 8
    let qv = 0
    meas tran qv find v(q$&j) at=$&tsample
    if (qv > vmax/2) ne want
      let bad[j] = bad[j] + 1
    end
    if abs(qv - want*vmax) > 0.1*vmax
      let unsettled[j] = unsettled[j] + 1
    end
    let j = j + 1
  end
  let k = k + 1
end
echo "cycles_checked = 18"
echo "common modes below vdd in mV: 500 450 400 350 300 200 80 0"
let errors_cm500 = bad[0]
let unsettled_cm500 = unsettled[0]
let errors_cm450 = bad[1]
let unsettled_cm450 = unsettled[1]
let errors_cm400 = bad[2]
let unsettled_cm400 = unsettled[2]
let errors_cm350 = bad[3]
let unsettled_cm350 = unsettled[3]
let errors_cm300 = bad[4]
let unsettled_cm300 = unsettled[4]
let errors_cm200 = bad[5]
let unsettled_cm200 = unsettled[5]
let errors_cm080 = bad[6]
let unsettled_cm080 = unsettled[6]
let errors_cm000 = bad[7]
let unsettled_cm000 = unsettled[7]
print errors_cm500 errors_cm450 errors_cm400 errors_cm350 errors_cm300 errors_cm200 errors_cm080 errors_cm000
print unsettled_cm500 unsettled_cm450 unsettled_cm400 unsettled_cm350 unsettled_cm300 unsettled_cm200 unsettled_cm080 unsettled_cm000
echo "run_complete = 1"
.endc
.end
