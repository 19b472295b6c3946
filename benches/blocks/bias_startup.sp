* bias start-up: vdd ramped from 0 in 1 ns, started from the operating point, and held in the zero-current state

* receiving references at their blocks' densities, one output of each reference sensed by a 0 V source
.subckt loads ib_ctle1 ib_ctle2 ib_ctle3 ib_la_even ib_la_odd ib_dac_even ib_dac_odd ib_pi vss
vsense_gm ib_ctle1 d_ctle1 0
vsense_vr ib_dac_even d_dac_even 0
Nd1 d_ctle1 d_ctle1 vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd2 ib_ctle2 ib_ctle2 vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd3 ib_ctle3 ib_ctle3 vss vss nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd4 ib_la_even ib_la_even vss vss nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd5 ib_la_odd ib_la_odd vss vss nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd6 d_dac_even d_dac_even vss vss nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd7 ib_dac_odd ib_dac_odd vss vss nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
Nd8 ib_pi ib_pi vss vss nmos_lvt l=20n nfin=4 nf=1 asej=3672e-18 adej=3672e-18 psej=284e-9 pdej=284e-9
.ends

* supply ramp from 0 V
vramp vramp 0 pwl(0 0 1n {vdd})
xramp r1 r2 r3 r4 r5 r6 r7 r8 vramp 0 bias
xload_ramp r1 r2 r3 r4 r5 r6 r7 r8 0 loads

* steady supply, transient from the operating point
vop vop 0 {vdd}
xop o1 o2 o3 o4 o5 o6 o7 o8 vop 0 bias
xload_op o1 o2 o3 o4 o5 o6 o7 o8 0 loads

* steady supply, both references forced into their zero-current states for the operating point
vzero vzero 0 {vdd}
xzero z1 z2 z3 z4 z5 z6 z7 z8 vzero 0 bias
xload_zero z1 z2 z3 z4 z5 z6 z7 z8 0 loads
.ic v(xzero.gate_p)={vdd} v(xzero.gate_n)=0 v(xzero.vr_gate)={vdd} v(xzero.vt)=0

.options rshunt=1e10
.tran 2p 20n

.control
run
* constant-gm reference
let final = 0
meas tran final find i(v.xload_ramp.vsense_gm) at=20e-9
let ib_gm_ramp_ua = final*1e6
echo "ib_gm_ramp_ua = $&ib_gm_ramp_ua"
let final = 0
meas tran final find i(v.xload_op.vsense_gm) at=20e-9
let ib_gm_op_ua = final*1e6
echo "ib_gm_op_ua = $&ib_gm_op_ua"
let final = 0
meas tran final find i(v.xload_zero.vsense_gm) at=20e-9
let ib_gm_zero_ua = final*1e6
echo "ib_gm_zero_ua = $&ib_gm_zero_ua"
let target = 0.9*ib_gm_ramp_ua*1e-6
let t_start = -1
meas tran t_start when i(v.xload_ramp.vsense_gm)=$&target rise=1
if t_start < 0
  echo "error: the constant-gm reference did not start (ramp)"
  quit 1
end
let t_start_gm_ramp_ns = t_start*1e9
echo "t_start_gm_ramp_ns = $&t_start_gm_ramp_ns"
let target = 0.9*ib_gm_zero_ua*1e-6
let t_start = -1
meas tran t_start when i(v.xload_zero.vsense_gm)=$&target rise=1
if t_start < 0
  echo "error: the constant-gm reference did not start (zero)"
  quit 1
end
let t_start_gm_zero_ns = t_start*1e9
echo "t_start_gm_zero_ns = $&t_start_gm_zero_ns"
let initial = 1
meas tran initial find i(v.xload_zero.vsense_gm) at=0
let ib_gm_zero_initial_ua = initial*1e6
echo "ib_gm_zero_initial_ua = $&ib_gm_zero_initial_ua"
let sensed = i(v.xload_zero.vsense_gm)
let overshoot_gm_pct = 100*(maximum(sensed)*1e6 - ib_gm_zero_ua)/ib_gm_zero_ua
echo "overshoot_gm_pct = $&overshoot_gm_pct"
let sensed = i(v.xload_op.vsense_gm)
let op_drift_gm_pct = 100*(maximum(sensed)-minimum(sensed))/mean(sensed)
echo "op_drift_gm_pct = $&op_drift_gm_pct"

* V/R reference
let final = 0
meas tran final find i(v.xload_ramp.vsense_vr) at=20e-9
let ib_vr_ramp_ua = final*1e6
echo "ib_vr_ramp_ua = $&ib_vr_ramp_ua"
let final = 0
meas tran final find i(v.xload_op.vsense_vr) at=20e-9
let ib_vr_op_ua = final*1e6
echo "ib_vr_op_ua = $&ib_vr_op_ua"
let final = 0
meas tran final find i(v.xload_zero.vsense_vr) at=20e-9
let ib_vr_zero_ua = final*1e6
echo "ib_vr_zero_ua = $&ib_vr_zero_ua"
let target = 0.9*ib_vr_ramp_ua*1e-6
let t_start = -1
meas tran t_start when i(v.xload_ramp.vsense_vr)=$&target rise=1
if t_start < 0
  echo "error: the V/R reference did not start (ramp)"
  quit 1
end
let t_start_vr_ramp_ns = t_start*1e9
echo "t_start_vr_ramp_ns = $&t_start_vr_ramp_ns"
let target = 0.9*ib_vr_zero_ua*1e-6
let t_start = -1
meas tran t_start when i(v.xload_zero.vsense_vr)=$&target rise=1
if t_start < 0
  echo "error: the V/R reference did not start (zero)"
  quit 1
end
let t_start_vr_zero_ns = t_start*1e9
echo "t_start_vr_zero_ns = $&t_start_vr_zero_ns"
let initial = 1
meas tran initial find i(v.xload_zero.vsense_vr) at=0
let ib_vr_zero_initial_ua = initial*1e6
echo "ib_vr_zero_initial_ua = $&ib_vr_zero_initial_ua"
let sensed = i(v.xload_zero.vsense_vr)
let overshoot_vr_pct = 100*(maximum(sensed)*1e6 - ib_vr_zero_ua)/ib_vr_zero_ua
echo "overshoot_vr_pct = $&overshoot_vr_pct"
let sensed = i(v.xload_op.vsense_vr)
let op_drift_vr_pct = 100*(maximum(sensed)-minimum(sensed))/mean(sensed)
echo "op_drift_vr_pct = $&op_drift_vr_pct"

echo "run_complete = 1"
.endc
.end
