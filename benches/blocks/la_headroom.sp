la_dac tail headroom at full DAC code in both signs
.include $ROOT/lane/la_dac.spice

* the decoder's idle stack nodes need a DC path, or the operating point fails at ss_cold
.options rshunt=1e10

* supplies and bias
vdd vdd 0 {vdd}
iibl vdd ibl dc 25u
iibd vdd ibd dc 25u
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
  let dac_unit_first_vds = min(v(xlad.xdac.half_a_1), v(xlad.xdac.half_b_1))
  let dac_unit_last_vds = min(v(xlad.xdac.half_a_63), v(xlad.xdac.half_b_63))
  let dac_busx_v = v(xlad.xdac.busx)
  let la_mid_drop_max_mv = (v(vdd) - min(v(xlad.midp), v(xlad.midn))) * 1e3
  let la_mid_drop_min_mv = (v(vdd) - max(v(xlad.midp), v(xlad.midn))) * 1e3
  let la_out_drop_max_mv = (v(vdd) - min(v(outp), v(outn))) * 1e3
  let la_out_cm_drop_mv = (v(vdd) - (v(outp) + v(outn)) / 2) * 1e3
  echo "sign = $polarity"
  echo "la_tail1_vds = $&la_tail1_vds"
  echo "la_tail2_vds = $&la_tail2_vds"
  echo "dac_unit_first_vds = $&dac_unit_first_vds"
  echo "dac_unit_last_vds = $&dac_unit_last_vds"
  echo "dac_busx_v = $&dac_busx_v"
  echo "la_mid_drop_max_mv = $&la_mid_drop_max_mv"
  echo "la_mid_drop_min_mv = $&la_mid_drop_min_mv"
  echo "la_out_drop_max_mv = $&la_out_drop_max_mv"
  echo "la_out_cm_drop_mv = $&la_out_cm_drop_mv"
end
.endc
.end
