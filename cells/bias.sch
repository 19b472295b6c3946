v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p0 lab=ib0}
C {opin.sym} -400 40 0 0 {name=p1 lab=ib1}
C {opin.sym} -400 80 0 0 {name=p2 lab=ib2}
C {opin.sym} -400 120 0 0 {name=p3 lab=ib3}
C {opin.sym} -400 160 0 0 {name=p4 lab=ib4}
C {opin.sym} -400 200 0 0 {name=p5 lab=ib5}
C {opin.sym} -400 240 0 0 {name=p6 lab=ib6}
C {opin.sym} -400 280 0 0 {name=p7 lab=ib7}
C {opin.sym} -400 300 0 0 {name=p7a lab=ib8}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 l=20n nfin=2 nf=1}
T {2 fins: reference diode, 6 uA at tt in moderate inversion} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=gate_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1_mid}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 400 0 0 0 {name=N1b l=20n nfin=2 nf=1}
T {2 fins: stacked under N1, longer channel against DIBL} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=n1_mid}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 800 0 0 0 {name=N2 l=20n nfin=2 nf=4}
T {4 x 2 fins: K = 4 against N1 sets gm x R} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=gate_p}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=n2_mid}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N2b l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked under N2, matches N1b} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=n2_mid}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=source}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {res.sym} 0 250 0 0 {name=R1 value="\{12k*rspread\}" m=1}
T {12 kohm: 6 uA core at tt, same kind as the CML loads} 30 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 220 0 0 {name=l17 lab=source}
C {lab_pin.sym} 0 280 0 0 {name=l18 lab=vss}
C {pfet.sym} 400 250 0 0 {name=N3 l=20n nfin=2 nf=1}
T {2 fins: mirror forcing equal branch currents} 450 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 220 0 0 {name=l19 lab=mirror_n}
C {lab_pin.sym} 380 250 0 0 {name=l20 lab=gate_p}
C {lab_pin.sym} 420 280 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l22 lab=vdd}
C {pfet.sym} 800 250 0 0 {name=N3b l=20n nfin=2 nf=1}
T {2 fins: stacked on N3, branches match within 6% over corners} 850 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 220 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 780 250 0 0 {name=l24 lab=gate_p}
C {lab_pin.sym} 820 280 0 0 {name=l25 lab=mirror_n}
C {lab_pin.sym} 820 250 0 0 {name=l26 lab=vdd}
C {pfet.sym} 1200 250 0 0 {name=N4 l=20n nfin=2 nf=1}
T {2 fins: pmos diode, 3 uA a fin keeps 0.2 V for the outputs} 1250 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l27 lab=mirror_p}
C {lab_pin.sym} 1180 250 0 0 {name=l28 lab=gate_p}
C {lab_pin.sym} 1220 280 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l30 lab=vdd}
C {pfet.sym} 0 500 0 0 {name=N4b l=20n nfin=2 nf=1}
T {2 fins: stacked on N4, matches N3b} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l31 lab=gate_p}
C {lab_pin.sym} -20 500 0 0 {name=l32 lab=gate_p}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=mirror_p}
C {lab_pin.sym} 20 500 0 0 {name=l34 lab=vdd}
C {nfet.sym} 400 500 0 0 {name=N5 l=20n nfin=1 nf=1}
T {1 fin: half of N1, start falls near a quarter of the core current} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 470 0 0 {name=l35 lab=start}
C {lab_pin.sym} 380 500 0 0 {name=l36 lab=gate_n}
C {lab_pin.sym} 420 530 0 0 {name=l37 lab=start_mid}
C {lab_pin.sym} 420 500 0 0 {name=l38 lab=vss}
C {nfet.sym} 800 500 0 0 {name=N5b l=20n nfin=1 nf=1}
T {1 fin: stacked like N1b} 850 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 470 0 0 {name=l39 lab=start_mid}
C {lab_pin.sym} 780 500 0 0 {name=l40 lab=gate_n}
C {lab_pin.sym} 820 530 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l42 lab=vss}
C {res.sym} 1200 500 0 0 {name=R2 value="\{1Meg*rspread\}" m=1}
T {1 Mohm: start-up pull-up, 0.7 uA while the core runs} 1230 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 470 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1200 530 0 0 {name=l44 lab=start}
C {nfet.sym} 0 750 0 0 {name=N6 l=20n nfin=1 nf=1}
T {1 fin: kicks the core out of its zero-current state} 50 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 720 0 0 {name=l45 lab=gate_p}
C {lab_pin.sym} -20 750 0 0 {name=l46 lab=start}
C {lab_pin.sym} 20 780 0 0 {name=l47 lab=gate_n}
C {lab_pin.sym} 20 750 0 0 {name=l48 lab=vss}
C {capa.sym} 400 750 0 0 {name=C1 value="\{20f*cspread\}" m=1}
T {20 fF: filters supply noise off the mirror gates} 430 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 720 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 400 780 0 0 {name=l50 lab=gate_p}
C {pfet.sym} 800 750 0 0 {name=N7 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 850 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 720 0 0 {name=l51 lab=out0}
C {lab_pin.sym} 780 750 0 0 {name=l52 lab=gate_p}
C {lab_pin.sym} 820 780 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 820 750 0 0 {name=l54 lab=vdd}
C {pfet.sym} 1200 750 0 0 {name=N8 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 1250 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 720 0 0 {name=l55 lab=ib0}
C {lab_pin.sym} 1180 750 0 0 {name=l56 lab=gate_p}
C {lab_pin.sym} 1220 780 0 0 {name=l57 lab=out0}
C {lab_pin.sym} 1220 750 0 0 {name=l58 lab=vdd}
C {pfet.sym} 0 1000 0 0 {name=N9 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 50 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 970 0 0 {name=l59 lab=out1}
C {lab_pin.sym} -20 1000 0 0 {name=l60 lab=gate_p}
C {lab_pin.sym} 20 1030 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l62 lab=vdd}
C {pfet.sym} 400 1000 0 0 {name=N10 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 450 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 970 0 0 {name=l63 lab=ib1}
C {lab_pin.sym} 380 1000 0 0 {name=l64 lab=gate_p}
C {lab_pin.sym} 420 1030 0 0 {name=l65 lab=out1}
C {lab_pin.sym} 420 1000 0 0 {name=l66 lab=vdd}
C {pfet.sym} 800 1000 0 0 {name=N11 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 850 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 970 0 0 {name=l67 lab=out2}
C {lab_pin.sym} 780 1000 0 0 {name=l68 lab=gate_p}
C {lab_pin.sym} 820 1030 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 820 1000 0 0 {name=l70 lab=vdd}
C {pfet.sym} 1200 1000 0 0 {name=N12 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 1250 1040 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 970 0 0 {name=l71 lab=ib2}
C {lab_pin.sym} 1180 1000 0 0 {name=l72 lab=gate_p}
C {lab_pin.sym} 1220 1030 0 0 {name=l73 lab=out2}
C {lab_pin.sym} 1220 1000 0 0 {name=l74 lab=vdd}
C {pfet.sym} 0 1250 0 0 {name=N13 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 50 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1220 0 0 {name=l75 lab=out3}
C {lab_pin.sym} -20 1250 0 0 {name=l76 lab=gate_p}
C {lab_pin.sym} 20 1280 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 20 1250 0 0 {name=l78 lab=vdd}
C {pfet.sym} 400 1250 0 0 {name=N14 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 450 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1220 0 0 {name=l79 lab=ib3}
C {lab_pin.sym} 380 1250 0 0 {name=l80 lab=gate_p}
C {lab_pin.sym} 420 1280 0 0 {name=l81 lab=out3}
C {lab_pin.sym} 420 1250 0 0 {name=l82 lab=vdd}
C {pfet.sym} 800 1250 0 0 {name=N15 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 850 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1220 0 0 {name=l83 lab=out4}
C {lab_pin.sym} 780 1250 0 0 {name=l84 lab=gate_p}
C {lab_pin.sym} 820 1280 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 820 1250 0 0 {name=l86 lab=vdd}
C {pfet.sym} 1200 1250 0 0 {name=N16 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 1250 1290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1220 0 0 {name=l87 lab=ib4}
C {lab_pin.sym} 1180 1250 0 0 {name=l88 lab=gate_p}
C {lab_pin.sym} 1220 1280 0 0 {name=l89 lab=out4}
C {lab_pin.sym} 1220 1250 0 0 {name=l90 lab=vdd}
C {pfet.sym} 0 1500 0 0 {name=N17 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 50 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 0 {name=l91 lab=out5}
C {lab_pin.sym} -20 1500 0 0 {name=l92 lab=gate_p}
C {lab_pin.sym} 20 1530 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l94 lab=vdd}
C {pfet.sym} 400 1500 0 0 {name=N18 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 450 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1470 0 0 {name=l95 lab=ib5}
C {lab_pin.sym} 380 1500 0 0 {name=l96 lab=gate_p}
C {lab_pin.sym} 420 1530 0 0 {name=l97 lab=out5}
C {lab_pin.sym} 420 1500 0 0 {name=l98 lab=vdd}
C {pfet.sym} 800 1500 0 0 {name=N19 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 850 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1470 0 0 {name=l99 lab=out6}
C {lab_pin.sym} 780 1500 0 0 {name=l100 lab=gate_p}
C {lab_pin.sym} 820 1530 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 820 1500 0 0 {name=l102 lab=vdd}
C {pfet.sym} 1200 1500 0 0 {name=N20 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 1250 1540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1470 0 0 {name=l103 lab=ib6}
C {lab_pin.sym} 1180 1500 0 0 {name=l104 lab=gate_p}
C {lab_pin.sym} 1220 1530 0 0 {name=l105 lab=out6}
C {lab_pin.sym} 1220 1500 0 0 {name=l106 lab=vdd}
C {pfet.sym} 0 1750 0 0 {name=N21 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 50 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1720 0 0 {name=l107 lab=out7}
C {lab_pin.sym} -20 1750 0 0 {name=l108 lab=gate_p}
C {lab_pin.sym} 20 1780 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1750 0 0 {name=l110 lab=vdd}
C {pfet.sym} 400 1750 0 0 {name=N22 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 450 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1720 0 0 {name=l111 lab=ib7}
C {lab_pin.sym} 380 1750 0 0 {name=l112 lab=gate_p}
C {lab_pin.sym} 420 1780 0 0 {name=l113 lab=out7}
C {lab_pin.sym} 420 1750 0 0 {name=l114 lab=vdd}
C {pfet.sym} 800 1750 0 0 {name=N23 l=20n nfin=2 nf=4}
T {4 x 2 fins: 4 x the core, 25 uA at tt for the CML-to-CMOS converter} 850 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 1720 0 0 {name=l115 lab=out8}
C {lab_pin.sym} 780 1750 0 0 {name=l116 lab=gate_p}
C {lab_pin.sym} 820 1780 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 820 1750 0 0 {name=l118 lab=vdd}
C {pfet.sym} 1200 1750 0 0 {name=N24 l=20n nfin=2 nf=4}
T {4 x 2 fins: stacked, holds 24 to 28 uA over corners} 1250 1790 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1720 0 0 {name=l119 lab=ib8}
C {lab_pin.sym} 1180 1750 0 0 {name=l120 lab=gate_p}
C {lab_pin.sym} 1220 1780 0 0 {name=l121 lab=out8}
C {lab_pin.sym} 1220 1750 0 0 {name=l122 lab=vdd}
