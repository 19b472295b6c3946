* bias start-up: vdd ramped from 0 in 1 ns, started from the operating point, and held in the zero-current state

* nine 2-fin diode references, output 0 sensed by a 0 V source
.subckt loads ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vss
vsense ib0 d0 0
Nd0 d0 d0 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd1 ib1 ib1 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd2 ib2 ib2 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd3 ib3 ib3 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd4 ib4 ib4 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd5 ib5 ib5 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd6 ib6 ib6 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd7 ib7 ib7 vss vss nmos_lvt l=20n nfin=2 nf=1
Nd8 ib8 ib8 vss vss nmos_lvt l=20n nfin=2 nf=1
.ends

* supply ramp from 0 V
vramp vramp 0 pwl(0 0 1n {vdd})
xramp r0 r1 r2 r3 r4 r5 r6 r7 r8 vramp 0 bias
xload_ramp r0 r1 r2 r3 r4 r5 r6 r7 r8 0 loads

* steady supply, transient from the operating point
vop vop 0 {vdd}
xop o0 o1 o2 o3 o4 o5 o6 o7 o8 vop 0 bias
xload_op o0 o1 o2 o3 o4 o5 o6 o7 o8 0 loads

* steady supply, core forced into its zero-current state for the operating point
vzero vzero 0 {vdd}
xzero z0 z1 z2 z3 z4 z5 z6 z7 z8 vzero 0 bias
xload_zero z0 z1 z2 z3 z4 z5 z6 z7 z8 0 loads
.ic v(xzero.gate_p)={vdd} v(xzero.gate_n)=0

.tran 2p 20n

.control
run
meas tran ib_ramp_ua find i(v.xload_ramp.vsense) at=20e-9
meas tran ib_op_ua find i(v.xload_op.vsense) at=20e-9
meas tran ib_zero_ua find i(v.xload_zero.vsense) at=20e-9
meas tran ib_op_min avg i(v.xload_op.vsense) from=0 to=20e-9
let ib_ramp_ua = ib_ramp_ua*1e6
let ib_op_ua = ib_op_ua*1e6
let ib_zero_ua = ib_zero_ua*1e6
let target_ramp = 0.9*ib_ramp_ua*1e-6
let target_zero = 0.9*ib_zero_ua*1e-6
meas tran t_start_ramp when i(v.xload_ramp.vsense)=$&target_ramp rise=1
meas tran t_start_zero when i(v.xload_zero.vsense)=$&target_zero rise=1
let op_drift_pct = 100*(maximum(i(v.xload_op.vsense))-minimum(i(v.xload_op.vsense)))/mean(i(v.xload_op.vsense))
print ib_ramp_ua ib_op_ua ib_zero_ua t_start_ramp t_start_zero op_drift_pct
echo "run_complete = 1"
.endc
.end
