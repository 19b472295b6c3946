front end wake: LA input levels 200 ns after pd falls, far end held at one level through the sleep
.include $ROOT/lane/la_dac.spice

* the DAC decoder's idle stack nodes need a DC path, or the operating point fails at ss_cold
.options method=gear reltol=1e-3 rshunt=1e10

vsup vdd 0 {vdd}

* far end, 400 mVppd into a matched load around vcm. It holds one level through the sleep and sends
* data from the moment pd falls. Only the data's mean reaches the coupling's charge, so the bench
* steps the far end to its common mode there, which keeps the run short.
vfarcm farcm 0 {0.72*vdd}
vswingp farcm farp dc 0 pwl(0 -0.2 1n -0.2 1.02n 0)
vswingn farn farcm dc 0 pwl(0 -0.2 1n -0.2 1.02n 0)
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
xbias ib_ctle1 ib_ctle2 ib_ctle3 ib_la_even ib_la_odd ib_dac_even ib_dac_odd ib_pi vdd 0 bias
Nloadpi ib_pi ib_pi 0 0 nmos_lvt l=20n nfin=2 nf=1 asej=1836e-18 adej=1836e-18 psej=176e-9 pdej=176e-9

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
set worst = 0
foreach level 1 0
  if $level = 0
    alter @vswingp[pwl] = [ 0 0.2 1n 0.2 1.02n 0 ]
    alter @vswingn[pwl] = [ 0 0.2 1n 0.2 1.02n 0 ]
  end

  * Rest level: pd low and the far end at its common mode. The coupling passes no DC, so this is
  * also where the inputs settle long after wake.
  op
  let supply_ma = -1000*i(vsup)
  let tail_vds = v(xla_even.xamp.tail1)
  set rest_p = $&v(la_in_p)
  set rest_n = $&v(la_in_n)
  echo "wake held $level awake supply_ma $&supply_ma la_tail1_vds $&tail_vds rest_p $rest_p rest_n $rest_n"

  tran 10p 301.02n 0 1n
  unlet p200
  unlet n200
  unlet pmax
  unlet pmin
  unlet nmax
  unlet nmin
  meas tran p200 find v(la_in_p) at=201.01n
  meas tran n200 find v(la_in_n) at=201.01n
  meas tran pmax max v(la_in_p) from=201.01n to=301.01n
  meas tran pmin min v(la_in_p) from=201.01n to=301.01n
  meas tran nmax max v(la_in_n) from=201.01n to=301.01n
  meas tran nmin min v(la_in_n) from=201.01n to=301.01n
  let stored = 1000*(v(ctle3_p)[0] - v(ctle3_n)[0])
  let sleep_p = 1000*(v(la_in_p)[0] - $rest_p)
  let sleep_n = 1000*(v(la_in_n)[0] - $rest_n)
  let dev_p = 1000*(p200 - $rest_p)
  let dev_n = 1000*(n200 - $rest_n)
  let dev_cm = (dev_p + dev_n)/2
  let dev_diff = dev_p - dev_n
  let late = 1000*max(max(abs(pmax - $rest_p), abs(pmin - $rest_p)), max(abs(nmax - $rest_n), abs(nmin - $rest_n)))
  echo "wake held $level asleep la_in_p_mv $&sleep_p la_in_n_mv $&sleep_n ctle_out_diff_mv $&stored"
  echo "wake held $level at_200ns la_in_p_mv $&dev_p la_in_n_mv $&dev_n cm_mv $&dev_cm diff_mv $&dev_diff"
  echo "wake held $level worst_200_to_300ns_mv $&late"
  let worst = max(max($worst, late), max(abs(dev_p), abs(dev_n)))
  set worst = $&worst
end

echo "wake worst_mv $worst limit_mv 5"
let missed = $worst gt 5
if missed
  echo "error: an LA input is more than 5 mV from its rest level after 200 ns"
end
.endc
.end
