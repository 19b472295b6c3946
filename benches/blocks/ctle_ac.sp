Vintre equaliser: AC response from the pads to the last CTLE stage at one eq code
vsup vdd 0 {vdd}
vsrcp srcp 0 dc {0.72*vdd} ac 0.5
vsrcn srcn 0 dc {0.72*vdd} ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* eq pins from the code
veq0 e0 0 {vdd*(code - 2*floor(code/2))}
veq1 e1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
veq2 e2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
veq3 e3 0 {vdd*floor(code/8)}
vpd pd 0 0
xbias ib1 ib2 ib3 iblaeven iblaodd ibdaceven ibdacodd spare8 vdd 0 bias

xterm inp inn vcm vdd 0 term
xlow inp inn o1p o1n e0 e1 e2 e3 pd ib1 vdd 0 ctle_low
xhigh1 o1p o1n o2p o2n e0 e1 e2 e3 pd ib2 vdd 0 ctle_high
xhigh2 o2p o2n o3p o3n e0 e1 e2 e3 pd ib3 vdd 0 ctle_high
xcouple o3p o3n cp cn 0 vdd 0 couple

* both limiting amplifiers, each loaded by its slicer
.include $ROOT/lane/la_dac.spice
xlaeven cp cn laep laen 0 0 0 0 0 0 0 pd iblaeven ibdaceven vdd 0 la_dac
xlaodd cp cn laop laon 0 0 0 0 0 0 0 pd iblaodd ibdacodd vdd 0 la_dac
xslicereven laep laen 0 sep sen vdd 0 strongarm
xslicerodd laop laon 0 sop son vdd 0 strongarm

* the DAC decoders' high-impedance nodes need a path for the operating point
.options rshunt=1e10

.control
ac dec 40 1e6 4e10
let gain = abs(v(o3p)-v(o3n))
let gain_db = db(v(o3p)-v(o3n))
wrdata ctle_ac.dat gain_db

* a failed measure keeps its last value, so each one starts from zero and is checked
let gdc = 0
let g8 = 0
meas ac gdc find gain at=1e6
meas ac g8 find gain at=8e9
if gdc*g8 = 0
  echo "error: a gain measure failed"
  quit 1
end
let dc_gain_db = 20*log10(gdc)
let gain_8g_db = 20*log10(g8)
let boost_8g_db = 20*log10(g8/gdc)
echo "dc_gain_db = $&dc_gain_db"
echo "gain_8g_db = $&gain_8g_db"
echo "boost_8g_db = $&boost_8g_db"
.endc
.end
