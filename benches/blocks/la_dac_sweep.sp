la_dac offset DAC transfer over all 127 codes
.include $ROOT/lane/la_dac.spice

.param step=300p

* supplies, and the constant-gm bias with its spare outputs on diode loads
vdd vdd 0 {vdd}
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 bias
vsla ib3 ibl 0
vsdac ib5 ibd 0
Nd0 ib0 ib0 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd1 ib1 ib1 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd2 ib2 ib2 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd4 ib4 ib4 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd6 ib6 ib6 0 0 nmos_lvt l=20n nfin=2 nf=1
Nd7 ib7 ib7 0 0 nmos_lvt l=20n nfin=2 nf=1
vpd pd 0 0
ecm cm 0 vdd 0 0.75

* staircase from code -63 to +63, one code per step, sampled at the end of each step
bcode code 0 v=floor(time/{step}+0.9)-63
bmag mag 0 v=abs(v(code))+0.5
bsign sign_raw 0 v=v(code)<0 ? {vdd} : 0
bd0 d0_raw 0 v={vdd}*(floor(v(mag))-2*floor(v(mag)/2))
bd1 d1_raw 0 v={vdd}*(floor(v(mag)/2)-2*floor(v(mag)/4))
bd2 d2_raw 0 v={vdd}*(floor(v(mag)/4)-2*floor(v(mag)/8))
bd3 d3_raw 0 v={vdd}*(floor(v(mag)/8)-2*floor(v(mag)/16))
bd4 d4_raw 0 v={vdd}*(floor(v(mag)/16)-2*floor(v(mag)/32))
bd5 d5_raw 0 v={vdd}*(floor(v(mag)/32)-2*floor(v(mag)/64))

* 10 ps edges on the code lines
rsign sign_raw sign 1k
csign sign 0 10f
rd0 d0_raw d0 1k
cd0 d0 0 10f
rd1 d1_raw d1 1k
cd1 d1 0 10f
rd2 d2_raw d2 1k
cd2 d2 0 10f
rd3 d3_raw d3 1k
cd3 d3 0 10f
rd4 d4_raw d4 1k
cd4 d4 0 10f
rd5 d5_raw d5 1k
cd5 d5 0 10f

* device under test, loaded by a slicer in precharge
xlad cm cm outp outn sign d0 d1 d2 d3 d4 d5 pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.save all @n.xlad.xdac.ncasp[ids] @n.xlad.xdac.ncasn[ids] @n.xlad.xdac.nsplp[ids] @n.xlad.xdac.nspln[ids]
.tran {step} {126*step} 0 5p

.control
run
let ib_dac_ua = mean(i(vsdac)) * 1e6
let ib_la_ua = mean(i(vsla)) * 1e6
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_la_ua = $&ib_la_ua"
let load = @n.xlad.xdac.ncasp[ids] + @n.xlad.xdac.ncasn[ids] + @n.xlad.xdac.nsplp[ids] + @n.xlad.xdac.nspln[ids]
let mid = v(xlad.midp) - v(xlad.midn)
let out = v(outp) - v(outn)
linearize mid out load

* total DAC current into both loads, settled at the end of each code
let dac_load_ua = mean(load) * 1e6
let dac_load_spread_ua = (vecmax(load) - vecmin(load)) * 1e6
echo "dac_load_ua = $&dac_load_ua"
echo "dac_load_spread_ua = $&dac_load_spread_ua"

* steps between neighbouring codes, first stage output then slicer input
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
if dac_mid_step_min_mv > 0 and dac_out_step_min_mv > 0
  echo "dac_monotonic = 1"
else
  echo "dac_monotonic = 0"
end
wrdata dac_transfer.txt mid out
.endc
.end
