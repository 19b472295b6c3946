v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 120 0 0 {name=p3 lab=ib}
C {opin.sym} -300 160 0 0 {name=p4 lab=outp}
C {opin.sym} -300 200 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
C {capa.sym} 100 100 0 0 {name=CINp value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=gp}
T {20 fF: passes the clock and blocks the interpolator's common mode of vdd - 0.06 V, 25x the gate} 130 140 0 0 0.15 0.15 {}
C {capa.sym} 360 100 0 0 {name=CINn value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 360 70 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 360 130 0 0 {name=l4 lab=gn}
T {20 fF: same for the other side} 390 140 0 0 0.15 0.15 {}
C {res.sym} 620 100 0 0 {name=RGp value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 620 70 0 0 {name=l5 lab=gp}
C {lab_pin.sym} 620 130 0 0 {name=l6 lab=vb}
T {10 kohm: 0.8 GHz corner with 20 fF, so the charge left on CIN at start-up is gone within 1 ns} 650 140 0 0 0.15 0.15 {}
C {res.sym} 880 100 0 0 {name=RGn value="\{10k*rspread\}" m=1}
C {lab_pin.sym} 880 70 0 0 {name=l7 lab=gn}
C {lab_pin.sym} 880 130 0 0 {name=l8 lab=vb}
T {10 kohm: same for gn} 910 140 0 0 0.15 0.15 {}
C {res.sym} 1140 100 0 0 {name=RBt value="\{25k*rspread\}" m=1}
C {lab_pin.sym} 1140 70 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1140 130 0 0 {name=l10 lab=vb}
T {25 kohm over 75 kohm: gates at 0.75 vdd, so the tail keeps 0.14 V at ss_cold} 1170 140 0 0 0.15 0.15 {}
C {res.sym} 1400 100 0 0 {name=RBb value="\{75k*rspread\}" m=1}
C {lab_pin.sym} 1400 70 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 1400 130 0 0 {name=l12 lab=vss}
T {75 kohm: 7 uA for the divider} 1430 140 0 0 0.15 0.15 {}
C {nfet.sym} 1660 100 0 0 {name=Ntail l=20n nfin=4 nf=12}
C {lab_pin.sym} 1680 70 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 1640 100 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1680 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1680 100 0 0 {name=l16 lab=vss}
T {48 fins on the interpolator's 4-fin reference: 120 uA} 1700 140 0 0 0.15 0.15 {}
C {nfet.sym} 1920 100 0 0 {name=Npa l=20n nfin=4 nf=4}
C {lab_pin.sym} 1940 70 0 0 {name=l17 lab=m}
C {lab_pin.sym} 1900 100 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 1940 130 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1940 100 0 0 {name=l20 lab=vss}
T {16 fins: gm for a gain of 2.6 at 8 GHz into the mirror} 1960 140 0 0 0.15 0.15 {}
C {nfet.sym} 100 340 0 0 {name=Npb l=20n nfin=4 nf=4}
C {lab_pin.sym} 120 310 0 0 {name=l21 lab=o}
C {lab_pin.sym} 80 340 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 120 370 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 120 340 0 0 {name=l24 lab=vss}
T {16 fins: same as Npa} 140 380 0 0 0.15 0.15 {}
C {pfet.sym} 360 340 0 0 {name=Nma l=20n nfin=4 nf=4}
C {lab_pin.sym} 380 310 0 0 {name=l25 lab=m}
C {lab_pin.sym} 340 340 0 0 {name=l26 lab=m}
C {lab_pin.sym} 380 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 380 340 0 0 {name=l28 lab=vdd}
T {16 fins: mirror diode, turns the pair's output single-ended} 400 380 0 0 0.15 0.15 {}
C {pfet.sym} 620 340 0 0 {name=Nmb l=20n nfin=4 nf=4}
C {lab_pin.sym} 640 310 0 0 {name=l29 lab=o}
C {lab_pin.sym} 600 340 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 640 370 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 640 340 0 0 {name=l32 lab=vdd}
T {16 fins: mirror output, its gate taken from m through CMIR} 660 380 0 0 0.15 0.15 {}
C {capa.sym} 880 340 0 0 {name=CMIR value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 880 310 0 0 {name=l33 lab=m}
C {lab_pin.sym} 880 370 0 0 {name=l34 lab=g2}
T {20 fF: carries m's swing to Nmb's gate at 8 GHz, 25x its gate} 910 380 0 0 0.15 0.15 {}
C {res.sym} 1140 340 0 0 {name=RMIR value="\{40k*rspread\}" m=1}
C {lab_pin.sym} 1140 310 0 0 {name=l35 lab=o}
C {lab_pin.sym} 1140 370 0 0 {name=l36 lab=g2}
T {40 kohm: Nmb is a diode at DC, so the pair's offset can't pull o off its bias} 1170 380 0 0 0.15 0.15 {}
C {capa.sym} 1400 340 0 0 {name=CAC value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 1400 310 0 0 {name=l37 lab=o}
C {lab_pin.sym} 1400 370 0 0 {name=l38 lab=x}
T {20 fF: blocks the pair's offset, 25x the gate load} 1430 380 0 0 0.15 0.15 {}
C {res.sym} 1660 340 0 0 {name=RFB value="\{40k*rspread\}" m=1}
C {lab_pin.sym} 1660 310 0 0 {name=l39 lab=x}
C {lab_pin.sym} 1660 370 0 0 {name=l40 lab=y}
T {40 kohm: holds x at the inverter's own trip point} 1690 380 0 0 0.15 0.15 {}
C {nfet.sym} 1920 340 0 0 {name=Ni1n l=20n nfin=8 nf=1}
C {lab_pin.sym} 1940 310 0 0 {name=l41 lab=y}
C {lab_pin.sym} 1900 340 0 0 {name=l42 lab=x}
C {lab_pin.sym} 1940 370 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1940 340 0 0 {name=l44 lab=vss}
T {8/8 fins: self-biased gain stage, sized to drive the splitter} 1960 380 0 0 0.15 0.15 {}
C {pfet.sym} 100 580 0 0 {name=Ni1p l=20n nfin=8 nf=1}
C {lab_pin.sym} 120 550 0 0 {name=l45 lab=y}
C {lab_pin.sym} 80 580 0 0 {name=l46 lab=x}
C {lab_pin.sym} 120 610 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 120 580 0 0 {name=l48 lab=vdd}
T {8/8 fins: equal fins keep the trip point near vdd/2} 140 620 0 0 0.15 0.15 {}
C {nfet.sym} 360 580 0 0 {name=Nan l=20n nfin=5 nf=1}
C {lab_pin.sym} 380 550 0 0 {name=l49 lab=a}
C {lab_pin.sym} 340 580 0 0 {name=l50 lab=y}
C {lab_pin.sym} 380 610 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 380 580 0 0 {name=l52 lab=vss}
T {5/5 fins: first inverter of the splitter's two-inverter side} 400 620 0 0 0.15 0.15 {}
C {pfet.sym} 620 580 0 0 {name=Nap l=20n nfin=5 nf=1}
C {lab_pin.sym} 640 550 0 0 {name=l53 lab=a}
C {lab_pin.sym} 600 580 0 0 {name=l54 lab=y}
C {lab_pin.sym} 640 610 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 640 580 0 0 {name=l56 lab=vdd}
T {5/5 fins: as wide as y can drive so that outn keeps up with outp} 660 620 0 0 0.15 0.15 {}
C {nfet.sym} 880 580 0 0 {name=Nbn l=20n nfin=7 nf=1}
C {lab_pin.sym} 900 550 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 860 580 0 0 {name=l58 lab=a}
C {lab_pin.sym} 900 610 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 900 580 0 0 {name=l60 lab=vss}
T {7/7 fins: drives clkbuf's 14 fins of gate} 920 620 0 0 0.15 0.15 {}
C {pfet.sym} 1140 580 0 0 {name=Nbp l=20n nfin=7 nf=1}
C {lab_pin.sym} 1160 550 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 1120 580 0 0 {name=l62 lab=a}
C {lab_pin.sym} 1160 610 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1160 580 0 0 {name=l64 lab=vdd}
T {7/7 fins: drives clkbuf's 14 fins of gate} 1180 620 0 0 0.15 0.15 {}
C {nfet.sym} 1400 580 0 0 {name=Ncn l=20n nfin=7 nf=1}
C {lab_pin.sym} 1420 550 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 1380 580 0 0 {name=l66 lab=y}
C {lab_pin.sym} 1420 610 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1420 580 0 0 {name=l68 lab=vss}
T {7/7 fins: the one-inverter side, same drive as outn} 1440 620 0 0 0.15 0.15 {}
C {pfet.sym} 1660 580 0 0 {name=Ncp l=20n nfin=7 nf=1}
C {lab_pin.sym} 1680 550 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 1640 580 0 0 {name=l70 lab=y}
C {lab_pin.sym} 1680 610 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1680 580 0 0 {name=l72 lab=vdd}
T {7/7 fins: same as Ncn} 1700 620 0 0 0.15 0.15 {}
C {nfet.sym} 1920 580 0 0 {name=Nlpn l=20n nfin=2 nf=1}
C {lab_pin.sym} 1940 550 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1900 580 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 1940 610 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1940 580 0 0 {name=l76 lab=vss}
T {2/2 fins: cross-coupled pair that pulls outp and outn into step} 1960 620 0 0 0.15 0.15 {}
C {pfet.sym} 100 820 0 0 {name=Nlpp l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 790 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 80 820 0 0 {name=l78 lab=outn}
C {lab_pin.sym} 120 850 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 120 820 0 0 {name=l80 lab=vdd}
T {2/2 fins: weak against the 7/7 drivers, so it aligns but never holds} 140 860 0 0 0.15 0.15 {}
C {nfet.sym} 360 820 0 0 {name=Nlnn l=20n nfin=2 nf=1}
C {lab_pin.sym} 380 790 0 0 {name=l81 lab=outn}
C {lab_pin.sym} 340 820 0 0 {name=l82 lab=outp}
C {lab_pin.sym} 380 850 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=l84 lab=vss}
T {2/2 fins: same as Nlpn} 400 860 0 0 0.15 0.15 {}
C {pfet.sym} 620 820 0 0 {name=Nlnp l=20n nfin=2 nf=1}
C {lab_pin.sym} 640 790 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 600 820 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 640 850 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 640 820 0 0 {name=l88 lab=vdd}
T {2/2 fins: same as Nlpp} 660 860 0 0 0.15 0.15 {}
