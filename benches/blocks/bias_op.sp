* bias output currents into 2-fin diode loads, and gm x R of the core
vdd vdd 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vdd 0 bias

* receiving block references, 2 fins diode-connected, current sensed by 0 V sources
vs0 ib0 d0 0
vs1 ib1 d1 0
vs2 ib2 d2 0
vs3 ib3 d3 0
vs4 ib4 d4 0
vs5 ib5 d5 0
vs6 ib6 d6 0
vs7 ib7 d7 0
vs8 ib8 d8 0
Nd0 d0 d0 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd1 d1 d1 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd2 d2 d2 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd3 d3 d3 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd4 d4 d4 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd5 d5 d5 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd6 d6 d6 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd7 d7 d7 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd8 d8 d8 0 0 nmos_lvt l=20n nfin=2 nf=1

.op

.control
run
let ib0_ua = i(vs0)*1e6
let ib1_ua = i(vs1)*1e6
let ib2_ua = i(vs2)*1e6
let ib3_ua = i(vs3)*1e6
let ib4_ua = i(vs4)*1e6
let ib5_ua = i(vs5)*1e6
let ib6_ua = i(vs6)*1e6
let ib7_ua = i(vs7)*1e6
let ib8_ua = i(vs8)*1e6
print ib0_ua ib1_ua ib2_ua ib3_ua ib4_ua ib5_ua ib6_ua ib7_ua ib8_ua
let i_supply_ua = -i(vdd)*1e6
let i_core_ua = i_supply_ua - (ib0_ua + ib1_ua + ib2_ua + ib3_ua + ib4_ua + ib5_ua + ib6_ua + ib7_ua + ib8_ua)
print i_supply_ua i_core_ua
print v(ib0) v(xbias.gate_p) v(xbias.gate_n) v(xbias.start)

* gm of the reference diode against the core resistor
let gm_ref_us = @n.xbias.n1[gm]*1e6
let r_core_kohm = @r.xbias.r1[resistance]/1e3
let gm_r = gm_ref_us*r_core_kohm/1e3
let branch_ratio = @n.xbias.n1[ids]/@n.xbias.n2[ids]
let i_start_na = @n.xbias.n6[ids]*1e9
print gm_ref_us r_core_kohm gm_r branch_ratio i_start_na
echo "run_complete = 1"
.endc
.end
