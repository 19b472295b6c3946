la DC transfer for the tanh fit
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

* differential input around the coupling node's common mode, through 205 ohm a side
ecm cm 0 vdd 0 0.75
vdiff diff 0 dc 0
esp srcp cm diff 0 0.5
esn srcn cm diff 0 -0.5
rsp srcp inp 205
rsn srcn inn 205

* device under test, loaded by a slicer in precharge
xlad inp inn outp outn code code code code code code code pd ib3 ib5 vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.dc vdiff -0.4 0.4 2m

.control
run
let mid = v(xlad.xamp.midp) - v(xlad.xamp.midn)
let out = v(outp) - v(outn)
let gain = deriv(out)
let gain1 = deriv(mid)
let out_cm = (v(outp) + v(outn)) / 2
let la_dc_gain = vecmax(gain)
let la_dc_gain1 = vecmax(gain1)
let la_out_limit_mv = vecmax(abs(out)) * 1e3
let la_mid_limit_mv = vecmax(abs(mid)) * 1e3
let la_out_cm_drop_mv = (v(vdd)[200] - out_cm[200]) * 1e3
let la_tanh_scale_mv = la_out_limit_mv / la_dc_gain
echo "la_dc_gain = $&la_dc_gain"
echo "la_dc_gain1 = $&la_dc_gain1"
echo "la_out_limit_mv = $&la_out_limit_mv"
echo "la_mid_limit_mv = $&la_mid_limit_mv"
echo "la_out_cm_drop_mv = $&la_out_cm_drop_mv"
echo "la_tanh_scale_mv = $&la_tanh_scale_mv"
wrdata la_transfer.txt out mid
.endc
.end
