v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {opin.sym} -600 80 0 0 {name=p3 lab=outp}
C {opin.sym} -600 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=midp}
C {iopin.sym} -600 200 0 0 {name=p6 lab=midn}
C {ipin.sym} -600 240 0 0 {name=p7 lab=pd}
C {ipin.sym} -600 280 0 0 {name=p8 lab=ib}
C {iopin.sym} -600 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 360 0 0 {name=p10 lab=vss}
C {pfet.sym} 0 -400 0 0 {name=N1 l=20n nfin=1 nf=1}
T {1 fin: static pd inverter} 50 -365 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
C {nfet.sym} 0 -200 0 0 {name=N2 l=20n nfin=1 nf=1}
T {1 fin: static pd inverter} 50 -165 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
C {nfet.sym} 400 -400 0 0 {name=N3 l=20n nfin=4 nf=2}
T {8 fins: passes 25 uA of ib with little drop, opens in power-down} 450 -365 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -430 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 420 -370 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 420 -400 0 0 {name=l12 lab=vss}
C {nfet.sym} 400 -200 0 0 {name=N4 l=20n nfin=4 nf=2}
T {8 fins: 25 uA gives 3.1 uA a fin, the tails' density} 450 -165 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -230 0 0 {name=l13 lab=bias}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=bias}
C {lab_pin.sym} 420 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=vss}
C {nfet.sym} 800 -200 0 0 {name=N5 l=20n nfin=1 nf=1}
T {1 fin: holds both tails off in power-down} 850 -165 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 820 -170 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=vss}
C {res.sym} 0 200 0 0 {name=R1 value="\{285*rspread\}" m=1}
T {272 ohm: 69 mV rest drop from the pair, 51 mV more from the DAC at code 0} 30 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=midp}
C {res.sym} 400 200 0 0 {name=R2 value="\{285*rspread\}" m=1}
T {272 ohm: 69 mV rest drop from the pair, 51 mV more from the DAC at code 0} 430 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 170 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 400 230 0 0 {name=l24 lab=midn}
C {nfet.sym} 0 400 0 0 {name=N6 l=20n nfin=4 nf=33}
T {132 fins: about 2 uA a fin for gm/I near 20, gain 1.46} 50 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=midn}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=tail1}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
C {nfet.sym} 400 400 0 0 {name=N7 l=20n nfin=4 nf=33}
T {132 fins: about 2 uA a fin for gm/I near 20, gain 1.46} 450 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=midp}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=tail1}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
C {nfet.sym} 200 600 0 0 {name=N8 l=20n nfin=4 nf=42}
T {168 fins: 0.51 mA from the 8-fin reference, 0.2 V VDS at ss} 250 635 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=tail1}
C {lab_pin.sym} 180 600 0 0 {name=l34 lab=bias}
C {lab_pin.sym} 220 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=vss}
C {res.sym} 1000 200 0 0 {name=R3 value="\{312*rspread\}" m=1}
T {312 ohm: 0.12 V rest drop, output common mode vdd-0.12 V} 1030 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1000 230 0 0 {name=l38 lab=outp}
C {res.sym} 1400 200 0 0 {name=R4 value="\{312*rspread\}" m=1}
T {312 ohm: 0.12 V rest drop, output common mode vdd-0.12 V} 1430 235 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1400 230 0 0 {name=l40 lab=outn}
C {nfet.sym} 1000 400 0 0 {name=N9 l=20n nfin=4 nf=26}
T {104 fins: gain about 1.9, keeps the DAC step at the slicer under 4 mV} 1050 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1020 370 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=midp}
C {lab_pin.sym} 1020 430 0 0 {name=l43 lab=tail2}
C {lab_pin.sym} 1020 400 0 0 {name=l44 lab=vss}
C {nfet.sym} 1400 400 0 0 {name=N10 l=20n nfin=4 nf=26}
T {104 fins: gain about 1.9, keeps the DAC step at the slicer under 4 mV} 1450 435 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 370 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1380 400 0 0 {name=l46 lab=midn}
C {lab_pin.sym} 1420 430 0 0 {name=l47 lab=tail2}
C {lab_pin.sym} 1420 400 0 0 {name=l48 lab=vss}
C {nfet.sym} 1200 600 0 0 {name=N11 l=20n nfin=4 nf=64}
T {256 fins: 0.8 mA from the 8-fin reference, 0.2 V VDS at ss} 1250 635 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=tail2}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=bias}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=vss}
