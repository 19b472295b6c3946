la_dac tail headroom at full DAC code in both signs
.include $ROOT/lane/la_dac.spice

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

* full magnitude, sign set by vsel
vsel sel 0 1
bsign sign 0 v=v(vdd)*v(sel)
emag mag 0 vdd 0 1

* device under test, loaded by a slicer in precharge
xlad cm cm outp outn sign mag mag mag mag mag mag pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.control
foreach polarity 1 0
  alter vsel dc=$polarity
  op
  let la_tail1_vds = v(xlad.xamp.tail1)
  let la_tail2_vds = v(xlad.xamp.tail2)
  let dac_unit_vds_min = v(xlad.xdac.lsb0) - v(xlad.xdac.lsb0_s1)
  let dac_unit_vds_max = dac_unit_vds_min
  foreach node seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 lsb1
    let vds = v(xlad.xdac.$node) - v(xlad.xdac.{$node}_s1)
    let dac_unit_vds_min = min(dac_unit_vds_min, vds)
    let dac_unit_vds_max = max(dac_unit_vds_max, vds)
  end
  let dac_busx_v = v(xlad.xdac.busx)
  let dac_unit_gm_over_id = @n.xlad.xdac.ns1u1[gm] / @n.xlad.xdac.ns1u1[ids]
  let ib_dac_ua = i(vsdac) * 1e6
  let ib_la_ua = i(vsla) * 1e6
  let la_mid_drop_max_mv = (v(vdd) - min(v(xlad.midp), v(xlad.midn))) * 1e3
  let la_mid_drop_min_mv = (v(vdd) - max(v(xlad.midp), v(xlad.midn))) * 1e3
  let la_out_drop_max_mv = (v(vdd) - min(v(outp), v(outn))) * 1e3
  let la_out_cm_drop_mv = (v(vdd) - (v(outp) + v(outn)) / 2) * 1e3
  echo "sign = $polarity"
  echo "la_tail1_vds = $&la_tail1_vds"
  echo "la_tail2_vds = $&la_tail2_vds"
  echo "dac_unit_vds_min = $&dac_unit_vds_min"
  echo "dac_unit_vds_max = $&dac_unit_vds_max"
  echo "dac_busx_v = $&dac_busx_v"
  echo "dac_unit_gm_over_id = $&dac_unit_gm_over_id"
  echo "ib_dac_ua = $&ib_dac_ua"
  echo "ib_la_ua = $&ib_la_ua"
  echo "la_mid_drop_max_mv = $&la_mid_drop_max_mv"
  echo "la_mid_drop_min_mv = $&la_mid_drop_min_mv"
  echo "la_out_drop_max_mv = $&la_out_drop_max_mv"
  echo "la_out_cm_drop_mv = $&la_out_cm_drop_mv"
end
.endc
.end
