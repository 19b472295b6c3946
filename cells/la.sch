v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 40 0 0 {name=p2 lab=inn}
C {opin.sym} -800 80 0 0 {name=p3 lab=outp}
C {opin.sym} -800 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -800 160 0 0 {name=p5 lab=dacp}
C {ipin.sym} -800 200 0 0 {name=p6 lab=dacn}
C {ipin.sym} -800 240 0 0 {name=p7 lab=pd}
C {ipin.sym} -800 280 0 0 {name=p8 lab=ib}
C {iopin.sym} -800 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -800 360 0 0 {name=p10 lab=vss}
T {Two CML stages with 600 and 500 ohm loads, total gain 3.7 (ss_hot) to 5.1 (ff_cold). The offset DAC drives the side pair N12/N13, which takes a fixed 64-fin share of stage 1's tail, so the load current does not depend on the code. Each input pair is drawn as unit instances so that the 10 mV threshold draws of its devices average.} -800 -700 0 0 0 0.15 0.15 {}
C {pfet.sym} 400 -400 0 0 {name=N3 l=20n nfin=4 nf=8}
T {32 fins: passes 30 uA at ss_cold with under 20 mV drop, opens in power-down} 450 -365 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=bias}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vdd}
C {nfet.sym} 400 -200 0 0 {name=N4[3:0] l=20n nfin=1 nf=1}
T {4 x 1 fin: 6.25 uA a fin, the tails' density, where gm/ID near 12 halves the mirror's error against weak inversion} 450 -165 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 -200 0 0 {name=N5 l=20n nfin=1 nf=1}
T {1 fin: holds every tail off in power-down} 850 -165 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=vss}
C {res.sym} 0 200 0 0 {name=R1 value="\{600*rspread\}" m=1}
T {600 ohm: gain 2.1 with the 128-fin pair, 0.146 V rest drop at tt with the side pair, stage 2's tail keeps 0.2 V} 30 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=midp}
C {res.sym} 400 200 0 0 {name=R2 value="\{600*rspread\}" m=1}
T {600 ohm: matches R1} 430 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 230 0 0 {name=l24 lab=midn}
C {nfet.sym} 0 400 0 0 {name=N6[7:0] l=20n nfin=4 nf=4}
T {8 x 16 fins: 1.2 uA a fin for gm/ID near 20, offset 10 mV / sqrt(8) a side} 50 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=midn}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=tail1}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {nfet.sym} 400 400 0 0 {name=N7[7:0] l=20n nfin=4 nf=4}
T {8 x 16 fins: matches N6} 450 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=midp}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=tail1}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
C {nfet.sym} 200 600 0 0 {name=N8[7:0] l=20n nfin=2 nf=3}
T {8 x 6 fins: 0.3 mA for the main pair, eight draws against four in N4 leave about 7% of current error} 250 635 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=tail1}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=bias}
C {lab_pin.sym} 220 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=vss}
C {nfet.sym} 800 400 0 0 {name=N12[1:0] l=20n nfin=4 nf=4}
T {2 x 16 fins: 3.1 uA a fin keeps the side pair out of strong inversion, so its 1/gm follows the constant-gm bias} 850 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 370 0 0 {name=l37 lab=midn}
C {lab_pin.sym} 780 400 0 0 {name=l38 lab=dacp}
C {lab_pin.sym} 820 430 0 0 {name=l39 lab=sidep}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=vss}
C {nfet.sym} 1200 400 0 0 {name=N13[1:0] l=20n nfin=4 nf=4}
T {2 x 16 fins: matches N12} 1250 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 0 {name=l41 lab=midp}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=dacn}
C {lab_pin.sym} 1220 430 0 0 {name=l43 lab=siden}
C {lab_pin.sym} 1220 400 0 0 {name=l44 lab=vss}
C {res.sym} 800 600 0 0 {name=R5 value="\{560*rspread\}" m=1}
T {560 ohm: with the pair's 1/gm, 0.78 mS, so one DAC unit moves midp - midn by 1.0 mV at tt} 830 635 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 570 0 0 {name=l45 lab=sidep}
C {lab_pin.sym} 800 630 0 0 {name=l46 lab=tails}
C {res.sym} 1200 600 0 0 {name=R6 value="\{560*rspread\}" m=1}
T {560 ohm: matches R5} 1230 635 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 570 0 0 {name=l47 lab=siden}
C {lab_pin.sym} 1200 630 0 0 {name=l48 lab=tails}
C {nfet.sym} 1000 800 0 0 {name=N14[7:0] l=20n nfin=4 nf=1}
T {8 x 4 fins: 0.2 mA, 1.9 times the 106 uA that the side pair steers at full code} 1050 835 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 770 0 0 {name=l49 lab=tails}
C {lab_pin.sym} 980 800 0 0 {name=l50 lab=bias}
C {lab_pin.sym} 1020 830 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l52 lab=vss}
C {res.sym} 1600 200 0 0 {name=R3 value="\{500*rspread\}" m=1}
T {500 ohm: 0.1 V rest drop at tt, 0.115 V at ff_hot (R x1.15)} 1630 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1600 230 0 0 {name=l54 lab=outp}
C {res.sym} 2000 200 0 0 {name=R4 value="\{500*rspread\}" m=1}
T {500 ohm: matches R3} 2030 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2000 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2000 230 0 0 {name=l56 lab=outn}
C {nfet.sym} 1600 400 0 0 {name=N9[3:0] l=20n nfin=4 nf=8}
T {4 x 32 fins: 1.6 uA a fin, gain 2.2} 1650 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1620 370 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 1580 400 0 0 {name=l58 lab=midp}
C {lab_pin.sym} 1620 430 0 0 {name=l59 lab=tail2}
C {lab_pin.sym} 1620 400 0 0 {name=l60 lab=vss}
C {nfet.sym} 2000 400 0 0 {name=N10[3:0] l=20n nfin=4 nf=8}
T {4 x 32 fins: matches N9} 2050 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 370 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1980 400 0 0 {name=l62 lab=midn}
C {lab_pin.sym} 2020 430 0 0 {name=l63 lab=tail2}
C {lab_pin.sym} 2020 400 0 0 {name=l64 lab=vss}
C {nfet.sym} 1800 600 0 0 {name=N11[7:0] l=20n nfin=4 nf=2}
T {8 x 8 fins: 0.4 mA, tail VDS 0.22 V at ss_cold} 1850 635 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 570 0 0 {name=l65 lab=tail2}
C {lab_pin.sym} 1780 600 0 0 {name=l66 lab=bias}
C {lab_pin.sym} 1820 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l68 lab=vss}
