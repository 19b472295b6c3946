la step response at DAC code zero
.include $ROOT/lane/la_dac.spice

* supplies, and the bias cell with its other outputs on diode loads
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd_bias 0 bias
Nd0 ib0 ib0 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd1 ib1 ib1 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd2 ib2 ib2 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd4 ib4 ib4 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd6 ib6 ib6 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd7 ib7 ib7 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
vpd pd 0 0
vcode code 0 0

* CTLE-like source, 205 ohm a side at its output common mode, into the coupling cell; a small step
* of 10 mV differential keeps the LA linear, and its 10 ps edge is faster than the LA's own rise
vdiff diff 0 pwl(0 -5m 300p -5m 310p 5m)
ecm src_cm 0 vdd 0 0.83
esp srcp src_cm diff 0 0.5
esn srcn src_cm diff 0 -0.5
rsp srcp ctlep 205
rsn srcn ctlen 205
xcouple ctlep ctlen inp inn 0 vdd 0 couple

* device under test, loaded by a slicer in precharge
xlad inp inn outp outn code code code code code code code pd ib3 ib5 vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.options method=gear reltol=1e-3

.control
tran 0.25p 700p 0 0.25p
let out = v(outp) - v(outn)
let mid = v(xlad.xamp.midp) - v(xlad.xamp.midn)
let in = v(inp) - v(inn)

* levels before the step and 400 ps after it, where the LA has long settled
meas tran la_in_before avg in from=200p to=300p
meas tran la_in_after avg in from=600p to=700p
meas tran la_out_before avg out from=200p to=300p
meas tran la_out_after avg out from=600p to=700p
meas tran la_mid_before avg mid from=200p to=300p
meas tran la_mid_after avg mid from=600p to=700p
let la_step_gain = (la_out_after - la_out_before) / (la_in_after - la_in_before)
let lo = la_out_before + 0.1 * (la_out_after - la_out_before)
let hi = la_out_before + 0.9 * (la_out_after - la_out_before)
meas tran la_t10 when out=$&lo rise=1 from=300p
meas tran la_t90 when out=$&hi rise=1 from=300p
meas tran la_out_max max out from=300p to=700p
meas tran la_mid_max max mid from=300p to=700p
let la_rise_ps = (la_t90 - la_t10) * 1e12
let la_overshoot = (la_out_max - la_out_after) / (la_out_after - la_out_before)
let la1_overshoot = (la_mid_max - la_mid_after) / (la_mid_after - la_mid_before)
echo "la_step_gain = $&la_step_gain"
echo "la_rise_ps = $&la_rise_ps"
echo "la_overshoot = $&la_overshoot"
echo "la1_overshoot = $&la1_overshoot"
.endc
.end
