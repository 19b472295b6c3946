la gain and bandwidth at DAC code zero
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

* CTLE-like source, 205 ohm a side at its output common mode, into the coupling cell
vdiff diff 0 dc 0 ac 1
ecm src_cm 0 vdd 0 0.83
esp srcp src_cm diff 0 0.5
esn srcn src_cm diff 0 -0.5
rsp srcp ctlep 205
rsn srcn ctlen 205
xcouple ctlep ctlen inp inn 0 vdd 0 couple

* device under test, loaded by a slicer in precharge
xlad inp inn outp outn code code code code code code code pd ib3 ib5 vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.ac dec 100 100meg 200g

.control
run
let gain1_db = vdb(xlad.xamp.midp,xlad.xamp.midn) - vdb(inp,inn)
let gain_db = vdb(outp,outn) - vdb(inp,inn)
meas ac la_gain1_db find gain1_db at=100meg
meas ac la_gain_db find gain_db at=100meg
let corner1 = la_gain1_db - 3
let corner = la_gain_db - 3
meas ac la_bw1_hz when gain1_db=$&corner1 fall=1
meas ac la_bw_hz when gain_db=$&corner fall=1
meas ac la_gain1_8g_db find gain1_db at=8g
meas ac la_gain_8g_db find gain_db at=8g
let la_gain1 = 10^(la_gain1_db/20)
let la_gain = 10^(la_gain_db/20)
let la_gain2 = la_gain / la_gain1
echo "la_gain1 = $&la_gain1"
echo "la_gain2 = $&la_gain2"
echo "la_gain = $&la_gain"

* gain at 8 GHz and the largest gain at any frequency, each over the gain at 100 MHz
let la_8g_ratio = 10^((la_gain_8g_db - la_gain_db)/20)
let la1_8g_ratio = 10^((la_gain1_8g_db - la_gain1_db)/20)
let la2_8g_ratio = la_8g_ratio / la1_8g_ratio
let la_peak_ratio = 10^((vecmax(gain_db) - la_gain_db)/20)
let la1_peak_ratio = 10^((vecmax(gain1_db) - la_gain1_db)/20)
let la2_peak_ratio = 10^((vecmax(gain_db - gain1_db) - la_gain_db + la_gain1_db)/20)
echo "la_8g_ratio = $&la_8g_ratio"
echo "la1_8g_ratio = $&la1_8g_ratio"
echo "la2_8g_ratio = $&la2_8g_ratio"
echo "la_peak_ratio = $&la_peak_ratio"
echo "la1_peak_ratio = $&la1_peak_ratio"
echo "la2_peak_ratio = $&la2_peak_ratio"
.endc
.end
