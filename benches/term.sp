Vintre termination: differential return loss with the first CTLE stage on the pads
vsup vdd 0 {vdd}

* 100 ohm differential port at the pads' common mode
vportp portp 0 dc {0.72*vdd} ac 0.5
vportn portn 0 dc {0.72*vdd} ac -0.5
rportp portp inp 50
rportn portn inn 50

veq0 e0 0 {vdd}
veq1 e1 0 {vdd}
veq2 e2 0 {vdd}
veq3 e3 0 {vdd}
vpd pd 0 0
xbias ib1 ib2 spare3 spare4 spare5 spare6 spare7 spare8 vdd 0 bias

xterm inp inn vcm vdd 0 term
xlow inp inn o1p o1n e0 e1 e2 e3 pd ib1 vdd 0 ctle_low
xhigh o1p o1n o2p o2n e0 e1 e2 e3 pd ib2 vdd 0 ctle_high

* The port's open-circuit voltage is 1 V differential, so gamma = 2 vin - 1.
.control
ac lin 800 1e7 8e9
let gamma = 2*(v(inp)-v(inn)) - 1
let rl_db = vecmin(-db(gamma))
print rl_db
.endc
.end
