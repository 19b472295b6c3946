coupling: high-pass corner and output common mode
vsup vdd 0 {vdd}
vinp inp 0 dc {0.82*vdd} ac 0.5
vinn inn 0 dc {0.82*vdd} ac -0.5
vsettle settle 0 0
xcouple inp inn outp outn settle vdd 0 couple
cloadp outp 0 10f
cloadn outn 0 10f

.control
op
let cm_ratio = v(outp)/v(vdd)
echo "couple out_cm_over_vdd $&cm_ratio"
ac dec 200 1e4 1e8
* corner against the passband gain at 100 MHz
let gain = mag(v(outp)-v(outn))
let last = length(gain) - 1
let relative = gain/gain[last]
meas ac corner_hz when relative=0.70710678 rise=1
let corner = corner_hz/1e6
echo "couple corner_mhz $&corner"
.endc
.end
