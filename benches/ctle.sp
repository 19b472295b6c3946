Vintre CTLE chain: boost at 8 GHz over 1 MHz at eq code 15
vsup vdd 0 {vdd}

* pads driven from a 100 ohm differential source at the pads' common mode
vsrcp srcp 0 dc {0.72*vdd} ac 0.5
vsrcn srcn 0 dc {0.72*vdd} ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

veq0 e0 0 {vdd}
veq1 e1 0 {vdd}
veq2 e2 0 {vdd}
veq3 e3 0 {vdd}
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

.control
* the first and last points of the sweep are exactly 1 MHz and 8 GHz
ac lin 100 1e6 8e9
let gain = mag(v(o3p)-v(o3n))
let last = length(gain) - 1
let boost_db = 20*log10(gain[last]/gain[0])
print boost_db
.endc
.end
