la_dac supply current awake and in power-down
.include $ROOT/lane/la_dac.spice

* the decoder's idle stack nodes need a DC path, or the operating point fails at ss_cold
.options rshunt=1e10

* supplies
vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ecm cm 0 vdd 0 0.75
vpd pd_ctrl 0 0
bpd pd 0 v=v(vdd)*v(pd_ctrl)

* ib from a pmos mirror, so that the port can rise to the rail once power-down cuts its load
iref ref 0 dc 25u
Nbiasref ref ref vbias vbias pmos_lvt l=20n nfin=4 nf=1
Nbiasla ibl_src ref vbias vbias pmos_lvt l=20n nfin=4 nf=1
Nbiasdac ibd_src ref vbias vbias pmos_lvt l=20n nfin=4 nf=1
vmeasla ibl_src ibl 0
vmeasdac ibd_src ibd 0

* device under test at DAC code zero, loaded by a slicer in precharge
xlad cm cm outp outn 0 0 0 0 0 0 0 pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.control
op
let la_dac_supply_ua = -i(vdd) * 1e6
let la_dac_ib_ua = (i(vmeasla) + i(vmeasdac)) * 1e6
echo "la_dac_supply_ua = $&la_dac_supply_ua"
echo "la_dac_ib_ua = $&la_dac_ib_ua"
let la_mid_drop_mv = (v(vdd) - v(xlad.midp)) * 1e3
let la_out_drop_mv = (v(vdd) - v(outp)) * 1e3
echo "la_mid_drop_mv = $&la_mid_drop_mv"
echo "la_out_drop_mv = $&la_out_drop_mv"
alter vpd dc=1
op
let la_dac_supply_pd_ua = -i(vdd) * 1e6
let la_dac_ib_pd_ua = (i(vmeasla) + i(vmeasdac)) * 1e6
let la_out_pd_v = v(outp)
echo "la_dac_supply_pd_ua = $&la_dac_supply_pd_ua"
echo "la_dac_ib_pd_ua = $&la_dac_ib_pd_ua"
echo "la_out_pd_v = $&la_out_pd_v"
.endc
.end
