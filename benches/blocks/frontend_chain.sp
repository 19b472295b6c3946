front end chain: operating point and boost at every eq code
vsup vdd 0 {vdd}
vsuplow vddlow 0 {vdd}
vsuphigh1 vddhigh1 0 {vdd}
vsuphigh2 vddhigh2 0 {vdd}
vsrcp srcp 0 dc {0.72*vdd} ac 0.5
vsrcn srcn 0 dc {0.72*vdd} ac -0.5
rsrcp srcp inp 50
rsrcn srcn inn 50

* eq pins start at code 15
veq0 e0 0 {vdd}
veq1 e1 0 {vdd}
veq2 e2 0 {vdd}
veq3 e3 0 {vdd}
vpd pd 0 0
xbias ib1 ib2 ib3 iblaeven iblaodd ibdaceven ibdacodd spare8 vdd 0 bias

xterm inp inn vcm vdd 0 term
xlow inp inn o1p o1n e0 e1 e2 e3 pd ib1 vddlow 0 ctle_low
xhigh1 o1p o1n o2p o2n e0 e1 e2 e3 pd ib2 vddhigh1 0 ctle_high
xhigh2 o2p o2n o3p o3n e0 e1 e2 e3 pd ib3 vddhigh2 0 ctle_high
xcouple o3p o3n cp cn 0 vdd 0 couple

* both limiting amplifiers, each loaded by its slicer
.include $ROOT/lane/la_dac.spice
xlaeven cp cn laep laen 0 0 0 0 0 0 0 pd iblaeven ibdaceven vdd 0 la_dac
xlaodd cp cn laop laon 0 0 0 0 0 0 0 pd iblaodd ibdacodd vdd 0 la_dac
xslicereven laep laen 0 sep sen vdd 0 strongarm
xslicerodd laop laon 0 sop son vdd 0 strongarm

* the DAC decoders' high-impedance nodes need a path for the operating point at every code
.options rshunt=1e10

.control
op
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
let cm3 = (v(o3p)+v(o3n))/2
let drop1 = v(vdd)-v(o1p)
let drop2 = v(vdd)-v(o2p)
let drop3 = v(vdd)-v(o3p)
let ma1 = -1000*i(vsuplow)
let ma2 = -1000*i(vsuphigh1)
let ma3 = -1000*i(vsuphigh2)
let matotal = ma1 + ma2 + ma3
let diff3 = v(o3p)-v(o3n)
echo "op ctle_low   out_cm $&cm1 load_drop $&drop1 tail_vds_p $&v(xlow.sp) tail_vds_n $&v(xlow.sn) stage_ma $&ma1"
echo "op ctle_high1 out_cm $&cm2 load_drop $&drop2 tail_vds_p $&v(xhigh1.sp) tail_vds_n $&v(xhigh1.sn) stage_ma $&ma2"
echo "op ctle_high2 out_cm $&cm3 load_drop $&drop3 tail_vds_p $&v(xhigh2.sp) tail_vds_n $&v(xhigh2.sn) stage_ma $&ma3"
echo "op ctle_ma $&matotal vcm $&v(vcm) couple_out_cm $&v(cp) high2_out_diff $&diff3"

set vsupply = $&v(vdd)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor(($code - 8*b3)/4)
  let b1 = floor(($code - 8*b3 - 4*b2)/2)
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  let l0 = b0*$vsupply
  let l1 = b1*$vsupply
  let l2 = b2*$vsupply
  let l3 = b3*$vsupply
  alter veq0 dc = l0
  alter veq1 dc = l1
  alter veq2 dc = l2
  alter veq3 dc = l3

  * A failed analysis would leave the last code's plot in place, so every plot goes first.
  destroy all
  ac dec 20 1e6 2e10
  let gd = abs(v(o3p)-v(o3n))

  * a failed measure keeps its last value, so each one starts from zero and is checked
  let gdc = 0
  let g05 = 0
  let g2 = 0
  let g4 = 0
  let g8 = 0
  meas ac gdc find gd at=1e6
  meas ac g05 find gd at=0.5e9
  meas ac g2 find gd at=2e9
  meas ac g4 find gd at=4e9
  meas ac g8 find gd at=8e9
  if gdc*g05*g2*g4*g8 = 0
    echo "error: a boost measure failed at code $code"
    quit 1
  end
  let boost = 20*log10(g8/gdc)
  let b05 = 20*log10(g05/gdc)
  let b2g = 20*log10(g2/gdc)
  let b4g = 20*log10(g4/gdc)
  let dcdb = 20*log10(gdc)
  echo "code $code boost_8g $&boost at_0.5g $&b05 at_2g $&b2g at_4g $&b4g dc_gain_db $&dcdb"

  * every switch is on at code 0, and its resistance is the drop across it over its segment's current
  if $code = 0
    foreach stage xlow xhigh1 xhigh2
      foreach bit 0 1 2 3
        let index = 10 + 2*$bit
        set half = "r$&index"
        let rhalf = @r.{$stage}.$half[resistance]
        let across = mag(v({$stage}.ra$bit)-v({$stage}.rb$bit))
        let through = mag(v({$stage}.sp)-v({$stage}.ra$bit))/rhalf
        let rswitch = across[0]/through[0]
        let share = 100*rswitch/(2*rhalf + rswitch)
        echo "switch $stage bit $bit on_ohm $&rswitch segment_percent $&share"
      end
    end
  end
end
.endc
.end
