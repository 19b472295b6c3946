* slicer sensitivity and decision time: strongarm with sr_latch, +-2 mV and +-100 mV alternating each cycle

.param vcm='vdd-0.14'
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
vsa_s vsa_s 0 {vdd}
vsr_s vsr_s 0 {vdd}
vsa_l vsa_l 0 {vdd}
vsr_l vsr_l 0 {vdd}

* clk falls near 115 ps and rises 62.5 ps later, every 125 ps
vclk clkraw 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
xdrv clkraw clk vdd 0 clkdrive
cclk clk 0 {cwire}

* the flip-flops' clock from a driver of its own, as dclk0 in the lane
xdrvd clkraw dclk vdd 0 clkdrive

* inputs change at every falling clock edge, +vd in odd cycles and -vd in even ones
vps_s ps_s 0 pulse('vcm+0.001' 'vcm-0.001' 120p 10p 10p 115p 250p)
vns_s ns_s 0 pulse('vcm-0.001' 'vcm+0.001' 120p 10p 10p 115p 250p)
vps_l ps_l 0 pulse('vcm+0.05' 'vcm-0.05' 120p 10p 10p 115p 250p)
vns_l ns_l 0 pulse('vcm-0.05' 'vcm+0.05' 120p 10p 10p 115p 250p)
xla_s ps_s ns_s inp_s inn_s 0 ladrive
xla_l ps_l ns_l inp_l inn_l 0 ladrive

xsmall inp_s inn_s clk dclk q_s qb_s vsa_s vsr_s vdd 0 harness
xlarge inp_l inn_l clk dclk q_l qb_l vsa_l vsr_l vdd 0 harness

.tran 0.5p 2.8n

* decision time, clk rising to q crossing, cycles 9 and 10 (both directions)
.meas tran clk_edge10 trig v(clk) val='vdd*0.1' rise=10 targ v(clk) val='vdd*0.9' rise=10
.meas tran t_2mv_q_fall trig v(clk) val='vdd/2' rise=9 targ v(q_s) val='vdd/2' cross=1 td=1.15n
.meas tran t_2mv_q_rise trig v(clk) val='vdd/2' rise=10 targ v(q_s) val='vdd/2' cross=1 td=1.275n
.meas tran t_100mv_q_fall trig v(clk) val='vdd/2' rise=9 targ v(q_l) val='vdd/2' cross=1 td=1.15n
.meas tran t_100mv_q_rise trig v(clk) val='vdd/2' rise=10 targ v(q_l) val='vdd/2' cross=1 td=1.275n


.control
run
let vmax = maximum(v(vdd))
let k = 1
let bad_small = 0
let bad_large = 0
let unsettled = 0
let worst_rail = 0
while k < 19
  let tclk = 100e-12 + k*125e-12
  let tr = 0
  meas tran tr when v(clk)=$&vmax/2 rise=1 from=$&tclk
  let tsample = tr + 61e-12
  let qs = 0
  meas tran qs find v(q_s) at=$&tsample
  let ql = 0
  meas tran ql find v(q_l) at=$&tsample
  let want = (floor(k/2)*2 = k)
  let want = 1 - want
  if abs(qs - want*vmax) > 0.1*vmax
    let unsettled = unsettled + 1
  end
  if abs(qs - want*vmax) > worst_rail
    let worst_rail = abs(qs - want*vmax)
  end
  if (qs > vmax/2) ne want
    let bad_small = bad_small + 1
  end
  if (ql > vmax/2) ne want
    let bad_large = bad_large + 1
  end
  let k = k + 1
end
echo "cycles_checked = 18"
print bad_small bad_large unsettled worst_rail
let kick = maximum(abs(v(inp_s)-v(inn_s)-(v(ps_s)-v(ns_s))))
let kick_cm = maximum(abs((v(inp_s)+v(inn_s)-v(ps_s)-v(ns_s))/2))
print kick kick_cm
meas tran i_sa avg i(vsa_l) from=725e-12 to=2725e-12
meas tran i_sr avg i(vsr_l) from=725e-12 to=2725e-12
let i_slicer = -(i_sa + i_sr)
print i_slicer
echo "run_complete = 1"
.endc
.end
