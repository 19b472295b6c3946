v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 40 0 0 {name=p1 lab=ib_ctle1}
C {opin.sym} -300 80 0 0 {name=p2 lab=ib_ctle2}
C {opin.sym} -300 120 0 0 {name=p3 lab=ib_ctle3}
C {opin.sym} -300 160 0 0 {name=p4 lab=ib_la_even}
C {opin.sym} -300 200 0 0 {name=p5 lab=ib_la_odd}
C {opin.sym} -300 240 0 0 {name=p6 lab=ib_dac_even}
C {opin.sym} -300 280 0 0 {name=p7 lab=ib_dac_odd}
C {opin.sym} -300 320 0 0 {name=p8 lab=ib_pi}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p10 lab=vss}
C {nfet.sym} 100 100 0 0 {name=N1 l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=gate_n}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=n1_mid}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {2 fins: reference diode, 6 uA at tt in moderate inversion} 140 140 0 0 0.15 0.15 {}
C {nfet.sym} 500 100 0 0 {name=N1b l=20n nfin=2 nf=1}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=n1_mid}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=gate_n}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {2 fins: stacked under N1, against DIBL} 540 140 0 0 0.15 0.15 {}
C {nfet.sym} 900 100 0 0 {name=N2 l=20n nfin=2 nf=64}
C {lab_pin.sym} 920 70 0 0 {name=l9 lab=gate_p}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 920 130 0 0 {name=l11 lab=n2_mid}
C {lab_pin.sym} 920 100 0 0 {name=l12 lab=vss}
T {64 x 2 fins: K = 64 against N1 puts about 0.17 V on R1, so a 10 mV threshold draw moves the core current by a third as much as with K = 4} 940 140 0 0 0.15 0.15 {}
C {nfet.sym} 1300 100 0 0 {name=N2b l=20n nfin=2 nf=64}
C {lab_pin.sym} 1320 70 0 0 {name=l13 lab=n2_mid}
C {lab_pin.sym} 1280 100 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 1320 130 0 0 {name=l15 lab=source}
C {lab_pin.sym} 1320 100 0 0 {name=l16 lab=vss}
T {64 x 2 fins: stacked under N2} 1340 140 0 0 0.15 0.15 {}
C {res.sym} 1700 100 0 0 {name=R1 value="\{26k*rspread\}" m=1}
C {lab_pin.sym} 1700 70 0 0 {name=l17 lab=source}
C {lab_pin.sym} 1700 130 0 0 {name=l18 lab=vss}
T {26 kohm: 6 uA core at tt with K = 64, same kind as the CML loads} 1730 140 0 0 0.15 0.15 {}
C {pfet.sym} 2100 100 0 0 {name=N3 l=20n nfin=2 nf=1}
C {lab_pin.sym} 2120 70 0 0 {name=l19 lab=mirror_n}
C {lab_pin.sym} 2080 100 0 0 {name=l20 lab=gate_p}
C {lab_pin.sym} 2120 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2120 100 0 0 {name=l22 lab=vdd}
T {2 fins: mirror forcing equal branch currents} 2140 140 0 0 0.15 0.15 {}
C {pfet.sym} 100 350 0 0 {name=N3b l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 320 0 0 {name=l23 lab=gate_n}
C {lab_pin.sym} 80 350 0 0 {name=l24 lab=gate_p}
C {lab_pin.sym} 120 380 0 0 {name=l25 lab=mirror_n}
C {lab_pin.sym} 120 350 0 0 {name=l26 lab=vdd}
T {2 fins: stacked on N3} 140 390 0 0 0.15 0.15 {}
C {pfet.sym} 500 350 0 0 {name=N4 l=20n nfin=2 nf=1}
C {lab_pin.sym} 520 320 0 0 {name=l27 lab=mirror_p}
C {lab_pin.sym} 480 350 0 0 {name=l28 lab=gate_p}
C {lab_pin.sym} 520 380 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 520 350 0 0 {name=l30 lab=vdd}
T {2 fins: pmos diode of the core} 540 390 0 0 0.15 0.15 {}
C {pfet.sym} 900 350 0 0 {name=N4b l=20n nfin=2 nf=1}
C {lab_pin.sym} 920 320 0 0 {name=l31 lab=gate_p}
C {lab_pin.sym} 880 350 0 0 {name=l32 lab=gate_p}
C {lab_pin.sym} 920 380 0 0 {name=l33 lab=mirror_p}
C {lab_pin.sym} 920 350 0 0 {name=l34 lab=vdd}
T {2 fins: stacked on N4, matches N3b} 940 390 0 0 0.15 0.15 {}
C {nfet.sym} 1300 350 0 0 {name=N5 l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 320 0 0 {name=l35 lab=start}
C {lab_pin.sym} 1280 350 0 0 {name=l36 lab=gate_n}
C {lab_pin.sym} 1320 380 0 0 {name=l37 lab=start_mid}
C {lab_pin.sym} 1320 350 0 0 {name=l38 lab=vss}
T {1 fin: half of N1, releases near a quarter of the core current} 1340 390 0 0 0.15 0.15 {}
C {nfet.sym} 1700 350 0 0 {name=N5b l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 320 0 0 {name=l39 lab=start_mid}
C {lab_pin.sym} 1680 350 0 0 {name=l40 lab=gate_n}
C {lab_pin.sym} 1720 380 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1720 350 0 0 {name=l42 lab=vss}
T {1 fin: stacked like N1b} 1740 390 0 0 0.15 0.15 {}
C {res.sym} 2100 350 0 0 {name=R2 value="\{1Meg*rspread\}" m=1}
C {lab_pin.sym} 2100 320 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 380 0 0 {name=l44 lab=start}
T {1 Mohm: start-up pull-up, 0.7 uA while the core runs} 2130 390 0 0 0.15 0.15 {}
C {nfet.sym} 100 600 0 0 {name=N6 l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 570 0 0 {name=l45 lab=gate_p}
C {lab_pin.sym} 80 600 0 0 {name=l46 lab=start}
C {lab_pin.sym} 120 630 0 0 {name=l47 lab=gate_n}
C {lab_pin.sym} 120 600 0 0 {name=l48 lab=vss}
T {1 fin: kicks the core out of its zero-current state} 140 640 0 0 0.15 0.15 {}
C {capa.sym} 500 600 0 0 {name=C1 value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 500 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 500 630 0 0 {name=l50 lab=gate_p}
T {20 fF: filters supply noise off the mirror gates} 530 640 0 0 0.15 0.15 {}
C {pfet.sym} 900 600 0 0 {name=Nc1 l=20n nfin=2 nf=2}
C {lab_pin.sym} 920 570 0 0 {name=l51 lab=ctle1_mid}
C {lab_pin.sym} 880 600 0 0 {name=l52 lab=gate_p}
C {lab_pin.sym} 920 630 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l54 lab=vdd}
T {2 x 2 fins: 12.5 uA at tt into a 2-fin reference} 940 640 0 0 0.15 0.15 {}
C {pfet.sym} 1300 600 0 0 {name=Nc1b l=20n nfin=2 nf=2}
C {lab_pin.sym} 1320 570 0 0 {name=l55 lab=ib_ctle1}
C {lab_pin.sym} 1280 600 0 0 {name=l56 lab=gate_p}
C {lab_pin.sym} 1320 630 0 0 {name=l57 lab=ctle1_mid}
C {lab_pin.sym} 1320 600 0 0 {name=l58 lab=vdd}
T {2 x 2 fins: stacked against DIBL} 1340 640 0 0 0.15 0.15 {}
C {pfet.sym} 1700 600 0 0 {name=Nc2 l=20n nfin=2 nf=2}
C {lab_pin.sym} 1720 570 0 0 {name=l59 lab=ctle2_mid}
C {lab_pin.sym} 1680 600 0 0 {name=l60 lab=gate_p}
C {lab_pin.sym} 1720 630 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1720 600 0 0 {name=l62 lab=vdd}
T {2 x 2 fins: 12.5 uA at tt into a 2-fin reference} 1740 640 0 0 0.15 0.15 {}
C {pfet.sym} 2100 600 0 0 {name=Nc2b l=20n nfin=2 nf=2}
C {lab_pin.sym} 2120 570 0 0 {name=l63 lab=ib_ctle2}
C {lab_pin.sym} 2080 600 0 0 {name=l64 lab=gate_p}
C {lab_pin.sym} 2120 630 0 0 {name=l65 lab=ctle2_mid}
C {lab_pin.sym} 2120 600 0 0 {name=l66 lab=vdd}
T {2 x 2 fins: stacked against DIBL} 2140 640 0 0 0.15 0.15 {}
C {pfet.sym} 100 850 0 0 {name=Nc3 l=20n nfin=2 nf=2}
C {lab_pin.sym} 120 820 0 0 {name=l67 lab=ctle3_mid}
C {lab_pin.sym} 80 850 0 0 {name=l68 lab=gate_p}
C {lab_pin.sym} 120 880 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 120 850 0 0 {name=l70 lab=vdd}
T {2 x 2 fins: 12.5 uA at tt into a 2-fin reference} 140 890 0 0 0.15 0.15 {}
C {pfet.sym} 500 850 0 0 {name=Nc3b l=20n nfin=2 nf=2}
C {lab_pin.sym} 520 820 0 0 {name=l71 lab=ib_ctle3}
C {lab_pin.sym} 480 850 0 0 {name=l72 lab=gate_p}
C {lab_pin.sym} 520 880 0 0 {name=l73 lab=ctle3_mid}
C {lab_pin.sym} 520 850 0 0 {name=l74 lab=vdd}
T {2 x 2 fins: stacked against DIBL} 540 890 0 0 0.15 0.15 {}
C {pfet.sym} 900 850 0 0 {name=Nle l=20n nfin=2 nf=4}
C {lab_pin.sym} 920 820 0 0 {name=l75 lab=le_mid}
C {lab_pin.sym} 880 850 0 0 {name=l76 lab=gate_p}
C {lab_pin.sym} 920 880 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 920 850 0 0 {name=l78 lab=vdd}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 940 890 0 0 0.15 0.15 {}
C {pfet.sym} 1300 850 0 0 {name=Nleb l=20n nfin=2 nf=4}
C {lab_pin.sym} 1320 820 0 0 {name=l79 lab=ib_la_even}
C {lab_pin.sym} 1280 850 0 0 {name=l80 lab=gate_p}
C {lab_pin.sym} 1320 880 0 0 {name=l81 lab=le_mid}
C {lab_pin.sym} 1320 850 0 0 {name=l82 lab=vdd}
T {4 x 2 fins: stacked against DIBL} 1340 890 0 0 0.15 0.15 {}
C {pfet.sym} 1700 850 0 0 {name=Nlo l=20n nfin=2 nf=4}
C {lab_pin.sym} 1720 820 0 0 {name=l83 lab=lo_mid}
C {lab_pin.sym} 1680 850 0 0 {name=l84 lab=gate_p}
C {lab_pin.sym} 1720 880 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1720 850 0 0 {name=l86 lab=vdd}
T {4 x 2 fins: 4 x the core, 25 uA at tt} 1740 890 0 0 0.15 0.15 {}
C {pfet.sym} 2100 850 0 0 {name=Nlob l=20n nfin=2 nf=4}
C {lab_pin.sym} 2120 820 0 0 {name=l87 lab=ib_la_odd}
C {lab_pin.sym} 2080 850 0 0 {name=l88 lab=gate_p}
C {lab_pin.sym} 2120 880 0 0 {name=l89 lab=lo_mid}
C {lab_pin.sym} 2120 850 0 0 {name=l90 lab=vdd}
T {4 x 2 fins: stacked against DIBL} 2140 890 0 0 0.15 0.15 {}
C {res.sym} 100 1100 0 0 {name=R4 value="\{800k*rspread\}" m=1}
C {lab_pin.sym} 100 1070 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 100 1130 0 0 {name=l92 lab=vref}
T {800 kohm: VDD/2 divider, 0.44 uA} 130 1140 0 0 0.15 0.15 {}
C {res.sym} 500 1100 0 0 {name=R5 value="\{800k*rspread\}" m=1}
C {lab_pin.sym} 500 1070 0 0 {name=l93 lab=vref}
C {lab_pin.sym} 500 1130 0 0 {name=l94 lab=vss}
T {800 kohm: matches R4, so the share is exact at any spread} 530 1140 0 0 0.15 0.15 {}
C {nfet.sym} 900 1100 0 0 {name=N7 l=20n nfin=2 nf=2}
C {lab_pin.sym} 920 1070 0 0 {name=l95 lab=amp_d}
C {lab_pin.sym} 880 1100 0 0 {name=l96 lab=vr}
C {lab_pin.sym} 920 1130 0 0 {name=l97 lab=amp_t}
C {lab_pin.sym} 920 1100 0 0 {name=l98 lab=vss}
T {2 x 2 fins: amplifier pair in weak inversion} 940 1140 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1100 0 0 {name=N8 l=20n nfin=2 nf=2}
C {lab_pin.sym} 1320 1070 0 0 {name=l99 lab=vr_gate}
C {lab_pin.sym} 1280 1100 0 0 {name=l100 lab=vref}
C {lab_pin.sym} 1320 1130 0 0 {name=l101 lab=amp_t}
C {lab_pin.sym} 1320 1100 0 0 {name=l102 lab=vss}
T {2 x 2 fins: pulls vr_gate down while vr is below vref} 1340 1140 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1100 0 0 {name=N9 l=20n nfin=2 nf=1}
C {lab_pin.sym} 1720 1070 0 0 {name=l103 lab=amp_d}
C {lab_pin.sym} 1680 1100 0 0 {name=l104 lab=amp_d}
C {lab_pin.sym} 1720 1130 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1720 1100 0 0 {name=l106 lab=vdd}
T {2 fins: amplifier load diode} 1740 1140 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1100 0 0 {name=N10 l=20n nfin=2 nf=1}
C {lab_pin.sym} 2120 1070 0 0 {name=l107 lab=vr_gate}
C {lab_pin.sym} 2080 1100 0 0 {name=l108 lab=amp_d}
C {lab_pin.sym} 2120 1130 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2120 1100 0 0 {name=l110 lab=vdd}
T {2 fins: amplifier load mirror} 2140 1140 0 0 0.15 0.15 {}
C {nfet.sym} 100 1350 0 0 {name=N11 l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 1320 0 0 {name=l111 lab=amp_t}
C {lab_pin.sym} 80 1350 0 0 {name=l112 lab=vt}
C {lab_pin.sym} 120 1380 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 120 1350 0 0 {name=l114 lab=vss}
T {2 fins: amplifier tail, 1.2 uA at tt} 140 1390 0 0 0.15 0.15 {}
C {pfet.sym} 500 1350 0 0 {name=N12 l=20n nfin=2 nf=1}
C {lab_pin.sym} 520 1320 0 0 {name=l115 lab=vr_mid}
C {lab_pin.sym} 480 1350 0 0 {name=l116 lab=vr_gate}
C {lab_pin.sym} 520 1380 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 520 1350 0 0 {name=l118 lab=vdd}
T {2 fins: V/R branch, 2.5 uA at tt} 540 1390 0 0 0.15 0.15 {}
C {pfet.sym} 900 1350 0 0 {name=N12b l=20n nfin=2 nf=1}
C {lab_pin.sym} 920 1320 0 0 {name=l119 lab=vr}
C {lab_pin.sym} 880 1350 0 0 {name=l120 lab=vr_gate}
C {lab_pin.sym} 920 1380 0 0 {name=l121 lab=vr_mid}
C {lab_pin.sym} 920 1350 0 0 {name=l122 lab=vdd}
T {2 fins: stacked like the outputs} 940 1390 0 0 0.15 0.15 {}
C {res.sym} 1300 1350 0 0 {name=R3 value="\{140k*rspread\}" m=1}
C {lab_pin.sym} 1300 1320 0 0 {name=l123 lab=vr}
C {lab_pin.sym} 1300 1380 0 0 {name=l124 lab=vss}
T {140 kohm: VDD/2 gives 2.5 uA at tt, same kind as the loads} 1330 1390 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1350 0 0 {name=N13 l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 1320 0 0 {name=l125 lab=tail_mid}
C {lab_pin.sym} 1680 1350 0 0 {name=l126 lab=vr_gate}
C {lab_pin.sym} 1720 1380 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1720 1350 0 0 {name=l128 lab=vdd}
T {1 fin: half the V/R branch for the tail} 1740 1390 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1350 0 0 {name=N13b l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 1320 0 0 {name=l129 lab=vt}
C {lab_pin.sym} 2080 1350 0 0 {name=l130 lab=vr_gate}
C {lab_pin.sym} 2120 1380 0 0 {name=l131 lab=tail_mid}
C {lab_pin.sym} 2120 1350 0 0 {name=l132 lab=vdd}
T {1 fin: stacked} 2140 1390 0 0 0.15 0.15 {}
C {nfet.sym} 100 1600 0 0 {name=N14 l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 1570 0 0 {name=l133 lab=vt}
C {lab_pin.sym} 80 1600 0 0 {name=l134 lab=vt}
C {lab_pin.sym} 120 1630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 120 1600 0 0 {name=l136 lab=vss}
T {2 fins: tail reference diode} 140 1640 0 0 0.15 0.15 {}
C {nfet.sym} 500 1600 0 0 {name=N15 l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 1570 0 0 {name=l137 lab=start_vr}
C {lab_pin.sym} 480 1600 0 0 {name=l138 lab=vt}
C {lab_pin.sym} 520 1630 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 520 1600 0 0 {name=l140 lab=vss}
T {1 fin: detector, holds start_vr low while the tail runs} 540 1640 0 0 0.15 0.15 {}
C {res.sym} 900 1600 0 0 {name=R6 value="\{1Meg*rspread\}" m=1}
C {lab_pin.sym} 900 1570 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 900 1630 0 0 {name=l142 lab=start_vr}
T {1 Mohm: start-up pull-up of the V/R loop} 930 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1600 0 0 {name=N16 l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l143 lab=vr_gate}
C {lab_pin.sym} 1280 1600 0 0 {name=l144 lab=start_vr}
C {lab_pin.sym} 1320 1630 0 0 {name=l145 lab=vt}
C {lab_pin.sym} 1320 1600 0 0 {name=l146 lab=vss}
T {1 fin: kicks the V/R loop out of its zero-current state} 1340 1640 0 0 0.15 0.15 {}
C {capa.sym} 1700 1600 0 0 {name=C2 value="\{10f*cspread\}" m=1}
C {lab_pin.sym} 1700 1570 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1700 1630 0 0 {name=l148 lab=vr_gate}
T {10 fF: dominant pole of the V/R loop, start-up within 6 ns} 1730 1640 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1600 0 0 {name=Nde l=20n nfin=2 nf=10}
C {lab_pin.sym} 2120 1570 0 0 {name=l149 lab=de_mid}
C {lab_pin.sym} 2080 1600 0 0 {name=l150 lab=vr_gate}
C {lab_pin.sym} 2120 1630 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2120 1600 0 0 {name=l152 lab=vdd}
T {10 x 2 fins: 10 x the V/R branch, 25 uA at tt} 2140 1640 0 0 0.15 0.15 {}
C {pfet.sym} 100 1850 0 0 {name=Ndeb l=20n nfin=2 nf=10}
C {lab_pin.sym} 120 1820 0 0 {name=l153 lab=ib_dac_even}
C {lab_pin.sym} 80 1850 0 0 {name=l154 lab=vr_gate}
C {lab_pin.sym} 120 1880 0 0 {name=l155 lab=de_mid}
C {lab_pin.sym} 120 1850 0 0 {name=l156 lab=vdd}
T {10 x 2 fins: stacked against DIBL} 140 1890 0 0 0.15 0.15 {}
C {pfet.sym} 500 1850 0 0 {name=Ndo l=20n nfin=2 nf=10}
C {lab_pin.sym} 520 1820 0 0 {name=l157 lab=do_mid}
C {lab_pin.sym} 480 1850 0 0 {name=l158 lab=vr_gate}
C {lab_pin.sym} 520 1880 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 520 1850 0 0 {name=l160 lab=vdd}
T {10 x 2 fins: 10 x the V/R branch, 25 uA at tt} 540 1890 0 0 0.15 0.15 {}
C {pfet.sym} 900 1850 0 0 {name=Ndob l=20n nfin=2 nf=10}
C {lab_pin.sym} 920 1820 0 0 {name=l161 lab=ib_dac_odd}
C {lab_pin.sym} 880 1850 0 0 {name=l162 lab=vr_gate}
C {lab_pin.sym} 920 1880 0 0 {name=l163 lab=do_mid}
C {lab_pin.sym} 920 1850 0 0 {name=l164 lab=vdd}
T {10 x 2 fins: stacked against DIBL} 940 1890 0 0 0.15 0.15 {}
C {pfet.sym} 1300 1850 0 0 {name=Npi l=20n nfin=2 nf=4}
C {lab_pin.sym} 1320 1820 0 0 {name=l165 lab=pi_mid}
C {lab_pin.sym} 1280 1850 0 0 {name=l166 lab=vr_gate}
C {lab_pin.sym} 1320 1880 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1320 1850 0 0 {name=l168 lab=vdd}
T {4 x 2 fins: 4 x the V/R branch, 10 uA at tt} 1340 1890 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1850 0 0 {name=Npib l=20n nfin=2 nf=4}
C {lab_pin.sym} 1720 1820 0 0 {name=l169 lab=ib_pi}
C {lab_pin.sym} 1680 1850 0 0 {name=l170 lab=vr_gate}
C {lab_pin.sym} 1720 1880 0 0 {name=l171 lab=pi_mid}
C {lab_pin.sym} 1720 1850 0 0 {name=l172 lab=vdd}
T {4 x 2 fins: stacked against DIBL} 1740 1890 0 0 0.15 0.15 {}
