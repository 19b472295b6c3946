front end wake with data: LA input levels 200 ns after pd falls, with a 1100 pattern from the far end
.include $ROOT/lane/la_dac.spice

* The DAC decoder's idle stack nodes need a DC path, or the operating point fails at ss_cold. With
* rshunt=1e10 and the default chgtol this run stops at "timestep too small" within a few hundred
* picoseconds of the data's start.
.options method=gear reltol=1e-3 rshunt=1e9 chgtol=1e-17

vsup vdd 0 {vdd}

* far end, 400 mVppd into a matched load around vcm. It holds a one through the sleep and sends
* 1100 at 16 Gb/s from the pd edge, which puts about 200 mVpp on each LA input.
vfarcm farcm 0 {0.72*vdd}
vswingp farcm farp dc 0 pulse(-0.2 0.2 1n 33p 33p 92p 250p)
vswingn farn farcm dc 0 pulse(-0.2 0.2 1n 33p 33p 92p 250p)
rsrcp farp inp 50
rsrcn farn inn 50

* eq code 14, the lane's default, and both DACs at code 0
veq0 eq_code0 0 0
veq1 eq_code1 0 {vdd}
veq2 eq_code2 0 {vdd}
veq3 eq_code3 0 {vdd}
vdac dac_zero 0 0

* pd is low in the operating point (always awake) and high at the start of the transient, which
* therefore starts from a settled sleep, and falls at 1 ns
vpd pd 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)

* settle shorts the coupling's bias resistors from the pd edge. It is released 10 ns before the
* LA tails' 200 ns are up, because its switches kick the inputs for about 100 ps as they open.
vsettle settle 0 dc 0 pwl(0 0 1n 0 1.02n {vdd} 191n {vdd} 191.02n 0)

* The slicer clocks stop low in sleep. The bench keeps them there after wake to keep the run short,
* because their kickback reaches la_in only through both LA stages.
vclk clk 0 0

* bias, with the clock path's outputs on diode loads
xbias ib_ctle1 ib_ctle2 ib_ctle3 ib_la_even ib_la_odd ib_dac_even ib_dac_odd ib_pi ib_cml vdd 0 bias
Nloadpi ib_pi ib_pi 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9
Nloadcml ib_cml ib_cml 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9

* termination, equaliser and coupling
xterm inp inn vcm vdd 0 term
xctle1 inp inn ctle1_p ctle1_n eq_code0 eq_code1 eq_code2 eq_code3 0 ib_ctle1 vdd 0 ctle_low
xctle2 ctle1_p ctle1_n ctle2_p ctle2_n eq_code0 eq_code1 eq_code2 eq_code3 0 ib_ctle2 vdd 0 ctle_high
xctle3 ctle2_p ctle2_n ctle3_p ctle3_n eq_code0 eq_code1 eq_code2 eq_code3 0 ib_ctle3 vdd 0 ctle_high
xcouple ctle3_p ctle3_n la_in_p la_in_n settle vdd 0 couple

* limiting amplifiers, each loaded by its slicer and latch
xla_even la_in_p la_in_n slicer_even_p slicer_even_n dac_zero dac_zero dac_zero dac_zero dac_zero dac_zero dac_zero
+ pd ib_la_even ib_dac_even vdd 0 la_dac
xla_odd la_in_p la_in_n slicer_odd_p slicer_odd_n dac_zero dac_zero dac_zero dac_zero dac_zero dac_zero dac_zero
+ pd ib_la_odd ib_dac_odd vdd 0 la_dac
xslicer_even slicer_even_p slicer_even_n clk decide_even_p decide_even_n vdd 0 strongarm
xlatch_even decide_even_n decide_even_p bit_even bit_even_b vdd 0 sr_latch
xslicer_odd slicer_odd_p slicer_odd_n clk decide_odd_p decide_odd_n vdd 0 strongarm
xlatch_odd decide_odd_n decide_odd_p bit_odd bit_odd_b vdd 0 sr_latch

* wire loads
cw_vcm vcm 0 {cwire}
cw_ctle1_p ctle1_p 0 {cwire}
cw_ctle1_n ctle1_n 0 {cwire}
cw_ctle2_p ctle2_p 0 {cwire}
cw_ctle2_n ctle2_n 0 {cwire}
cw_ctle3_p ctle3_p 0 {cwire}
cw_ctle3_n ctle3_n 0 {cwire}
cw_la_in_p la_in_p 0 {cwire}
cw_la_in_n la_in_n 0 {cwire}
cw_slicer_even_p slicer_even_p 0 {cwire}
cw_slicer_even_n slicer_even_n 0 {cwire}
cw_slicer_odd_p slicer_odd_p 0 {cwire}
cw_slicer_odd_n slicer_odd_n 0 {cwire}
cw_decide_even_p decide_even_p 0 {cwire}
cw_decide_even_n decide_even_n 0 {cwire}
cw_decide_odd_p decide_odd_p 0 {cwire}
cw_decide_odd_n decide_odd_n 0 {cwire}
cw_bit_even bit_even 0 {cwire}
cw_bit_even_b bit_even_b 0 {cwire}
cw_bit_odd bit_odd 0 {cwire}
cw_bit_odd_b bit_odd_b 0 {cwire}

.control
* rest level: pd low and the far end at its common mode, where the inputs' mean settles long after wake
op
set rest_p = $&v(la_in_p)
set rest_n = $&v(la_in_n)

* each input's mean over four pattern periods, at 200 ns and 208 ns after pd falls
tran 1p 209.51n 0 10p
unlet p200
unlet n200
unlet p208
unlet n208
meas tran p200 avg v(la_in_p) from=200.51n to=201.51n
meas tran n200 avg v(la_in_n) from=200.51n to=201.51n
meas tran p208 avg v(la_in_p) from=208.51n to=209.51n
meas tran n208 avg v(la_in_n) from=208.51n to=209.51n
let dev_p = 1000*(p200 - $rest_p)
let dev_n = 1000*(n200 - $rest_n)
let late_p = 1000*(p208 - $rest_p)
let late_n = 1000*(n208 - $rest_n)
echo "wake data at_200ns la_in_p_mv $&dev_p la_in_n_mv $&dev_n"
echo "wake data at_208ns la_in_p_mv $&late_p la_in_n_mv $&late_n"
let worst = max(max(abs(dev_p), abs(dev_n)), max(abs(late_p), abs(late_n)))
echo "wake data worst_mv $&worst limit_mv 5"
let missed = worst gt 5
if missed
  echo "error: an LA input's mean is more than 5 mV from its rest level after 200 ns"
end
.endc
.end
