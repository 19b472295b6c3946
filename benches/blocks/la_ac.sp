la gain and bandwidth at DAC code zero
.include $ROOT/lane/la_dac.spice

* the decoder's idle stack nodes need a DC path, or the operating point fails at ss_cold
.options rshunt=1e10

* supplies and bias
vdd vdd 0 {vdd}
iibl vdd ibl dc 25u
iibd vdd ibd dc 25u
vpd pd 0 0
vcode code 0 0

* input at the coupling node's common mode
ecm cm 0 vdd 0 0.75
vdiff diff 0 dc 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* device under test, loaded by a slicer in precharge
xlad inp inn outp outn code code code code code code code pd ibl ibd vdd 0 la_dac
xslicer outp outn 0 slicep slicen vdd 0 strongarm

.ac dec 40 100meg 200g

.control
run
let gain1_db = vdb(xlad.midp,xlad.midn)
let gain_db = vdb(outp,outn)
meas ac la_gain1_db find gain1_db at=100meg
meas ac la_gain_db find gain_db at=100meg
let corner1 = la_gain1_db - 3
let corner = la_gain_db - 3
meas ac la_bw1_hz when gain1_db=$&corner1 fall=1
meas ac la_bw_hz when gain_db=$&corner fall=1
meas ac la_gain_8g_db find gain_db at=8g
let la_gain1 = 10^(la_gain1_db/20)
let la_gain = 10^(la_gain_db/20)
echo "la_gain1 = $&la_gain1"
echo "la_gain = $&la_gain"
.endc
.end
