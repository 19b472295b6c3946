front end chain: last stage powered down
vsup vdd 0 {vdd}
vsuplow vddlow 0 {vdd}
vsuphigh1 vddhigh1 0 {vdd}
vsuphigh2 vddhigh2 0 {vdd}
vsrcp srcp 0 dc {0.72*vdd} ac 0.5
vsrcn srcn 0 dc {0.72*vdd} ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* eq pins start at code 15
veq0 e0 0 {vdd}
veq1 e1 0 {vdd}
veq2 e2 0 {vdd}
veq3 e3 0 {vdd}
vpd pd 0 0
vpd3 pd3 0 {vdd}
ibias1 vdd ib1 25u
ibias2 vdd ib2 25u
ibias3 vdd ib3 25u

xterm inp inn vcm vdd 0 term
xlow inp inn o1p o1n e0 e1 e2 e3 pd ib1 vddlow 0 ctle_low
xhigh1 o1p o1n o2p o2n e0 e1 e2 e3 pd ib2 vddhigh1 0 ctle_high
xhigh2 o2p o2n o3p o3n e0 e1 e2 e3 pd3 ib3 vddhigh2 0 ctle_high
xcouple o3p o3n cp cn 0 vdd 0 couple
cloadp cp 0 10f
cloadn cn 0 10f

.control
op
let ma3 = -1000*i(vsuphigh2)
let diff3 = v(o3p)-v(o3n)
let rise3p = v(vdd)-v(o3p)
let coupled = v(cp)-v(cn)
echo "pd ctle_high2 below_vdd $&rise3p out_diff $&diff3 stage_ma $&ma3 ib $&v(ib3) couple_diff $&coupled couple_cm $&v(cp)"
.endc
.end
