la_dac offset DAC transfer over all 127 codes
.include $ROOT/lane/la_dac.spice

* supplies, and the bias cell with its other outputs on diode loads
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd_bias 0 bias
vsla ib3 ibl 0
vsdac ib5 ibd 0
Nd0 ib0 ib0 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd1 ib1 ib1 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd2 ib2 ib2 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd4 ib4 ib4 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd6 ib6 ib6 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nd7 ib7 ib7 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
vpd pd 0 0
ecm cm 0 vdd 0 0.75

* code from -63 to +63 as static sign and magnitude levels, one operating point each
vcode code 0 0
bmag mag 0 v=abs(v(code))+0.5
bsign sign 0 v=v(code)<0 ? {vdd} : 0
bd0 d0 0 v={vdd}*(floor(v(mag))-2*floor(v(mag)/2))
bd1 d1 0 v={vdd}*(floor(v(mag)/2)-2*floor(v(mag)/4))
bd2 d2 0 v={vdd}*(floor(v(mag)/4)-2*floor(v(mag)/8))
bd3 d3 0 v={vdd}*(floor(v(mag)/8)-2*floor(v(mag)/16))
bd4 d4 0 v={vdd}*(floor(v(mag)/16)-2*floor(v(mag)/32))
bd5 d5 0 v={vdd}*(floor(v(mag)/32)-2*floor(v(mag)/64))

* device under test at the coupling node's common mode, with a small tone on one input for the stage 2 gain, loaded by a slicer in precharge
vtone cm tone dc 0 ac 1m
xlad tone cm outp outn sign d0 d1 d2 d3 d4 d5 pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

* the bias core can lose its operating point between codes without a path to ground on every node
.options rshunt=1e10
.dc vcode -63 63 1

.control
* stage 2's small-signal gain at code 0
ac lin 1 100meg 100meg
let la_gain2 = mag(v(outp) - v(outn)) / mag(v(xlad.xamp.midp) - v(xlad.xamp.midn))
echo "la_gain2 = $&la_gain2"
set gain2 = $&la_gain2

run
let ib_dac_ua = mean(i(vsdac)) * 1e6
let ib_la_ua = mean(i(vsla)) * 1e6
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_la_ua = $&ib_la_ua"

* stage 1 load current, which the side pair must keep independent of the code
let load = (v(vdd) - v(xlad.xamp.midp)) / @r.xlad.xamp.r1[resistance] + (v(vdd) - v(xlad.xamp.midn)) / @r.xlad.xamp.r2[resistance]
let la_load1_ua = mean(load) * 1e6
let la_load1_spread_ua = (vecmax(load) - vecmin(load)) * 1e6
echo "la_load1_ua = $&la_load1_ua"
echo "la_load1_spread_ua = $&la_load1_spread_ua"

* steps between neighbouring codes, stage 1 output then slicer input
let mid = v(xlad.xamp.midp) - v(xlad.xamp.midn)
let out = v(outp) - v(outn)
let mid_step = mid[1,126] - mid[0,125]
let out_step = out[1,126] - out[0,125]
let mid_lsb = (mid[126] - mid[0]) / 126
let out_lsb = (out[126] - out[0]) / 126
let mid_dnl = mid_step / mid_lsb - 1
let out_dnl = out_step / out_lsb - 1

let dac_mid_plus_mv = mid[126] * 1e3
let dac_mid_minus_mv = mid[0] * 1e3
let dac_mid_lsb_mv = mid_lsb * 1e3
let dac_mid_dnl_worst = vecmax(abs(mid_dnl))
let dac_mid_step_min_mv = vecmin(mid_step) * 1e3
let dac_out_plus_mv = out[126] * 1e3
let dac_out_minus_mv = out[0] * 1e3
let dac_out_lsb_mean_mv = out_lsb * 1e3
let dac_out_step_max_mv = vecmax(out_step) * 1e3
let dac_out_dnl_worst = vecmax(abs(out_dnl))
let dac_out_step_min_mv = vecmin(out_step) * 1e3
let dac_zero_mid_mv = mid[63] * 1e3
let dac_span_mv = (v(xlad.dacn)[63] - v(xlad.dacn)[126]) * 1e3
echo "dac_mid_plus_mv = $&dac_mid_plus_mv"
echo "dac_mid_minus_mv = $&dac_mid_minus_mv"
echo "dac_mid_lsb_mv = $&dac_mid_lsb_mv"
echo "dac_mid_dnl_worst = $&dac_mid_dnl_worst"
echo "dac_mid_step_min_mv = $&dac_mid_step_min_mv"
echo "dac_out_plus_mv = $&dac_out_plus_mv"
echo "dac_out_minus_mv = $&dac_out_minus_mv"
echo "dac_out_lsb_mean_mv = $&dac_out_lsb_mean_mv"
echo "dac_out_step_max_mv = $&dac_out_step_max_mv"
echo "dac_out_dnl_worst = $&dac_out_dnl_worst"
echo "dac_out_step_min_mv = $&dac_out_step_min_mv"
echo "dac_zero_mid_mv = $&dac_zero_mid_mv"
echo "dac_span_mv = $&dac_span_mv"
let mid_step_max_mv = vecmax(mid_step) * 1e3

* referred to the slicer input at a trimmed code, where stage 2 sits near zero and is linear
let dac_lsb_mv = dac_mid_lsb_mv * $gain2
let dac_step_max_mv = mid_step_max_mv * $gain2
let dac_range_mv = min(dac_mid_plus_mv, -dac_mid_minus_mv) * $gain2
echo "dac_lsb_mv = $&dac_lsb_mv"
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "dac_range_mv = $&dac_range_mv"
if dac_mid_step_min_mv > 0 and dac_out_step_min_mv > 0
  echo "dac_monotonic = 1"
else
  echo "dac_monotonic = 0"
end
wrdata dac_transfer.txt mid out
.endc
.end
