la DC transfer for the tanh fit
.include $ROOT/lane/la_dac.spice

* the decoder's idle stack nodes need a DC path, or the operating point fails at ss_cold
.options rshunt=1e10

* supplies and bias
vdd vdd 0 {vdd}
iibl vdd ibl dc 25u
iibd vdd ibd dc 25u
vpd pd 0 0
vcode code 0 0

* differential input around the coupling node's common mode
ecm cm 0 vdd 0 0.75
vdiff diff 0 dc 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* device under test, loaded by a slicer in precharge
xlad inp inn outp outn code code code code code code code pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.dc vdiff -0.4 0.4 2m

.control
run
let mid = v(xlad.midp) - v(xlad.midn)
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
