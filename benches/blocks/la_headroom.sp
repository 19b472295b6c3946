la_dac headroom at full DAC code in both signs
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

* full magnitude, sign set by vsel
vsel sel 0 1
bsign sign 0 v=v(vdd)*v(sel)
emag mag 0 vdd 0 1

* device under test, loaded by a slicer in precharge
xlad cm cm outp outn sign mag mag mag mag mag mag pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.options rshunt=1e10

.control
foreach polarity 1 0
  * a failed operating point must not leave the last sign's vectors behind
  destroy all
  alter vsel dc=$polarity
  op

  * tails: stage 1 main, stage 1 side pair, stage 2
  let la_tail1_vds = v(xlad.xamp.tail1)
  let la_tails_vds = v(xlad.xamp.tails)
  let la_tail2_vds = v(xlad.xamp.tail2)

  * load drops, each side
  let la_midp_drop_mv = (v(vdd) - v(xlad.xamp.midp)) * 1e3
  let la_midn_drop_mv = (v(vdd) - v(xlad.xamp.midn)) * 1e3
  let la_outp_drop_mv = (v(vdd) - v(outp)) * 1e3
  let la_outn_drop_mv = (v(vdd) - v(outn)) * 1e3

  * DAC sources: one unit of each weight and one reference unit
  let dac_ref_vds = v(xlad.xdac.ibd) - v(xlad.xdac.sr_0_)
  let dac_unit_vds_min = v(xlad.xdac.w0) - v(xlad.xdac.su_0_)
  let dac_unit_vds_max = dac_unit_vds_min
  let vds = vector(6)
  let vds[0] = v(xlad.xdac.w1) - v(xlad.xdac.su_1_)
  let vds[1] = v(xlad.xdac.w2) - v(xlad.xdac.su_3_)
  let vds[2] = v(xlad.xdac.w3) - v(xlad.xdac.su_7_)
  let vds[3] = v(xlad.xdac.w4) - v(xlad.xdac.su_15_)
  let vds[4] = v(xlad.xdac.w5) - v(xlad.xdac.su_31_)
  let vds[5] = v(xlad.xdac.w5) - v(xlad.xdac.su_62_)
  let dac_unit_vds_min = min(dac_unit_vds_min, vecmin(vds))
  let dac_unit_vds_max = max(dac_unit_vds_max, vecmax(vds))
  let dac_unit_vr = v(xlad.xdac.su_0_)
  let dac_gate_v = v(xlad.xdac.gate)
  let dac_span_mv = abs(v(xlad.dacp) - v(xlad.dacn)) * 1e3
  let ib_dac_ua = i(vsdac) * 1e6
  let ib_la_ua = i(vsla) * 1e6
  let ib_dac_v = v(ib5)
  let ib_la_v = v(ib3)

  echo "sign = $polarity"
  echo "la_tail1_vds = $&la_tail1_vds"
  echo "la_tails_vds = $&la_tails_vds"
  echo "la_tail2_vds = $&la_tail2_vds"
  echo "la_midp_drop_mv = $&la_midp_drop_mv"
  echo "la_midn_drop_mv = $&la_midn_drop_mv"
  echo "la_outp_drop_mv = $&la_outp_drop_mv"
  echo "la_outn_drop_mv = $&la_outn_drop_mv"
  echo "dac_ref_vds = $&dac_ref_vds"
  echo "dac_unit_vds_min = $&dac_unit_vds_min"
  echo "dac_unit_vds_max = $&dac_unit_vds_max"
  echo "dac_unit_vr = $&dac_unit_vr"
  echo "dac_gate_v = $&dac_gate_v"
  echo "dac_span_mv = $&dac_span_mv"
  echo "ib_dac_ua = $&ib_dac_ua"
  echo "ib_la_ua = $&ib_la_ua"
  echo "ib_dac_v = $&ib_dac_v"
  echo "ib_la_v = $&ib_la_v"
end
.endc
.end
