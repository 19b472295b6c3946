la_dac supply current awake and in power-down
.include $ROOT/lane/la_dac.spice

* supplies, and the bias cell on a supply of its own with its other outputs on diode loads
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
ecm cm 0 vdd 0 0.75
vpd pd_ctrl 0 0
bpd pd 0 v=v(vdd)*v(pd_ctrl)

* device under test at DAC code zero, loaded by a slicer in precharge
xlad cm cm outp outn 0 0 0 0 0 0 0 pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.options rshunt=1e10

.control
destroy all
op
let la_dac_supply_ua = -i(vdd) * 1e6
let la_dac_ib_ua = (i(vsla) + i(vsdac)) * 1e6
let la_mid_drop_mv = (v(vdd) - v(xlad.xamp.midp)) * 1e3
let la_out_drop_mv = (v(vdd) - v(outp)) * 1e3
echo "la_dac_supply_ua = $&la_dac_supply_ua"
echo "la_dac_ib_ua = $&la_dac_ib_ua"
echo "la_mid_drop_mv = $&la_mid_drop_mv"
echo "la_out_drop_mv = $&la_out_drop_mv"

destroy all
alter vpd dc=1
op
let la_dac_supply_pd_ua = -i(vdd) * 1e6
let la_dac_ib_pd_ua = (i(vsla) + i(vsdac)) * 1e6
let la_out_pd_v = v(outp)
echo "la_dac_supply_pd_ua = $&la_dac_supply_pd_ua"
echo "la_dac_ib_pd_ua = $&la_dac_ib_pd_ua"
echo "la_out_pd_v = $&la_out_pd_v"
.endc
.end
