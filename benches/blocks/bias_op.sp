* bias output currents into their blocks' reference diodes, gm x R of the core and I x R of each reference
vdd vdd 0 {vdd}
xbias ib_ctle1 ib_ctle2 ib_ctle3 ib_la_even ib_la_odd ib_dac_even ib_dac_odd ib_pi vdd 0 bias

* receiving references at their blocks' current densities, current sensed by 0 V sources
vs1 ib_ctle1 d1 0
vs2 ib_ctle2 d2 0
vs3 ib_ctle3 d3 0
vs4 ib_la_even d4 0
vs5 ib_la_odd d5 0
vs6 ib_dac_even d6 0
vs7 ib_dac_odd d7 0
vs8 ib_pi d8 0
Nd1 d1 d1 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd2 d2 d2 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd3 d3 d3 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd4 d4 d4 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd5 d5 d5 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd6 d6 d6 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd7 d7 d7 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd8 d8 d8 0 0 nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9

.op

.control
run
let ib_ctle1_ua = i(vs1)*1e6
let ib_ctle2_ua = i(vs2)*1e6
let ib_ctle3_ua = i(vs3)*1e6
let ib_la_even_ua = i(vs4)*1e6
let ib_la_odd_ua = i(vs5)*1e6
let ib_dac_even_ua = i(vs6)*1e6
let ib_dac_odd_ua = i(vs7)*1e6
let ib_pi_ua = i(vs8)*1e6
print ib_ctle1_ua ib_ctle2_ua ib_ctle3_ua ib_la_even_ua ib_la_odd_ua ib_dac_even_ua ib_dac_odd_ua ib_pi_ua
let outputs_ua = ib_ctle1_ua + ib_ctle2_ua + ib_ctle3_ua + ib_la_even_ua + ib_la_odd_ua + ib_dac_even_ua + ib_dac_odd_ua + ib_pi_ua
let i_supply_ua = -i(vdd)*1e6
let i_references_ua = i_supply_ua - outputs_ua
print i_supply_ua i_references_ua
print v(xbias.gate_p) v(xbias.gate_n) v(xbias.start) v(xbias.vr_gate) v(xbias.vr) v(xbias.vref) v(xbias.amp_t) v(xbias.start_vr)

* gm of the core's reference diode against its resistor
let gm_ref_us = @n.xbias.n1[gm]*1e6
let r_core_kohm = @r.xbias.r1[resistance]/1e3
let gm_r = gm_ref_us*r_core_kohm/1e3
let branch_ratio = @n.xbias.n1[ids]/@n.xbias.n2[ids]
print gm_ref_us r_core_kohm gm_r branch_ratio

* I x R into a 1 kohm load of the same kind, for one output of each reference
let rload_kohm = @r.xbias.r3[resistance]/140e3
let ir_la_mv = ib_la_even_ua*rload_kohm
let ir_dac_mv = ib_dac_even_ua*rload_kohm
let ir_pi_mv = ib_pi_ua*rload_kohm
print ir_la_mv ir_dac_mv ir_pi_mv
echo "run_complete = 1"
.endc
.end
