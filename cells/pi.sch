v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=ip}
C {ipin.sym} -300 80 0 0 {name=p2 lab=in}
C {ipin.sym} -300 120 0 0 {name=p3 lab=qp}
C {ipin.sym} -300 160 0 0 {name=p4 lab=qn}
C {ipin.sym} -300 200 0 0 {name=p5 lab=c0}
C {ipin.sym} -300 240 0 0 {name=p6 lab=c1}
C {ipin.sym} -300 280 0 0 {name=p7 lab=c2}
C {ipin.sym} -300 320 0 0 {name=p8 lab=c3}
C {ipin.sym} -300 360 0 0 {name=p9 lab=c4}
C {ipin.sym} -300 400 0 0 {name=p10 lab=c5}
C {opin.sym} -300 440 0 0 {name=p11 lab=outp}
C {opin.sym} -300 480 0 0 {name=p12 lab=outn}
C {ipin.sym} -300 520 0 0 {name=p13 lab=ib}
C {iopin.sym} -300 560 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 600 0 0 {name=p15 lab=vss}
C {nfet.sym} 100 100 0 0 {name=NREF l=20n nfin=4 nf=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {4 fins: 10 uA from the V/R output, strong enough to settle the tail gates within a clock cycle} 140 140 0 0 0.15 0.15 {}
C {nfet.sym} 500 100 0 0 {name=Niap l=20n nfin=3 nf=10}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=isn}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=ip}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=i_ta}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {straight pair, on while the sign is positive} 540 140 0 0 0.15 0.15 {}
C {nfet.sym} 900 100 0 0 {name=Nian l=20n nfin=3 nf=10}
C {lab_pin.sym} 920 70 0 0 {name=l9 lab=isp}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=in}
C {lab_pin.sym} 920 130 0 0 {name=l11 lab=i_ta}
C {lab_pin.sym} 920 100 0 0 {name=l12 lab=vss}
T {straight pair} 940 140 0 0 0.15 0.15 {}
C {nfet.sym} 1300 100 0 0 {name=Nibp l=20n nfin=3 nf=10}
C {lab_pin.sym} 1320 70 0 0 {name=l13 lab=isp}
C {lab_pin.sym} 1280 100 0 0 {name=l14 lab=ip}
C {lab_pin.sym} 1320 130 0 0 {name=l15 lab=i_tb}
C {lab_pin.sym} 1320 100 0 0 {name=l16 lab=vss}
T {crossed pair, on while the sign is negative} 1340 140 0 0 0.15 0.15 {}
C {nfet.sym} 1700 100 0 0 {name=Nibn l=20n nfin=3 nf=10}
C {lab_pin.sym} 1720 70 0 0 {name=l17 lab=isn}
C {lab_pin.sym} 1680 100 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1720 130 0 0 {name=l19 lab=i_tb}
C {lab_pin.sym} 1720 100 0 0 {name=l20 lab=vss}
T {crossed pair} 1740 140 0 0 0.15 0.15 {}
C {nfet.sym} 2100 100 0 0 {name=Nisa l=20n nfin=3 nf=12}
C {lab_pin.sym} 2120 70 0 0 {name=l21 lab=i_ta}
C {lab_pin.sym} 2080 100 0 0 {name=l22 lab=neg_ib}
C {lab_pin.sym} 2120 130 0 0 {name=l23 lab=i_tail}
C {lab_pin.sym} 2120 100 0 0 {name=l24 lab=vss}
T {sign switch, 36 fins, so the tail below keeps 0.116 V at ss_cold} 2140 140 0 0 0.15 0.15 {}
C {nfet.sym} 2500 100 0 0 {name=Nisb l=20n nfin=3 nf=12}
C {lab_pin.sym} 2520 70 0 0 {name=l25 lab=i_tb}
C {lab_pin.sym} 2480 100 0 0 {name=l26 lab=neg_i}
C {lab_pin.sym} 2520 130 0 0 {name=l27 lab=i_tail}
C {lab_pin.sym} 2520 100 0 0 {name=l28 lab=vss}
T {sign switch} 2540 140 0 0 0.15 0.15 {}
C {nfet.sym} 2900 100 0 0 {name=Nit l=20n nfin=3 nf=20}
C {lab_pin.sym} 2920 70 0 0 {name=l29 lab=i_tail}
C {lab_pin.sym} 2880 100 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 2920 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2920 100 0 0 {name=l32 lab=vss}
T {20 x 3 fins: 150 uA at tt} 2940 140 0 0 0.15 0.15 {}
C {res.sym} 100 350 0 0 {name=Rip value="\{800*rspread\}" m=1}
C {lab_pin.sym} 100 320 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 100 380 0 0 {name=l34 lab=isp}
T {800 ohm: 120 mV a side at 150 uA} 130 390 0 0 0.15 0.15 {}
C {res.sym} 500 350 0 0 {name=Rin value="\{800*rspread\}" m=1}
C {lab_pin.sym} 500 320 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 500 380 0 0 {name=l36 lab=isn}
T {800 ohm} 530 390 0 0 0.15 0.15 {}
C {capa.sym} 900 350 0 0 {name=Cip value="\{25f*cspread\}" m=1}
C {lab_pin.sym} 900 320 0 0 {name=l37 lab=isp}
C {lab_pin.sym} 900 380 0 0 {name=l38 lab=vss}
T {25f: slows the edges past the 31.25 ps quadrature spacing} 930 390 0 0 0.15 0.15 {}
C {capa.sym} 1300 350 0 0 {name=Cin value="\{25f*cspread\}" m=1}
C {lab_pin.sym} 1300 320 0 0 {name=l39 lab=isn}
C {lab_pin.sym} 1300 380 0 0 {name=l40 lab=vss}
T {25f} 1330 390 0 0 0.15 0.15 {}
C {nfet.sym} 1700 350 0 0 {name=Nqap l=20n nfin=3 nf=10}
C {lab_pin.sym} 1720 320 0 0 {name=l41 lab=qsn}
C {lab_pin.sym} 1680 350 0 0 {name=l42 lab=qp}
C {lab_pin.sym} 1720 380 0 0 {name=l43 lab=q_ta}
C {lab_pin.sym} 1720 350 0 0 {name=l44 lab=vss}
T {straight pair, on while the sign is positive} 1740 390 0 0 0.15 0.15 {}
C {nfet.sym} 2100 350 0 0 {name=Nqan l=20n nfin=3 nf=10}
C {lab_pin.sym} 2120 320 0 0 {name=l45 lab=qsp}
C {lab_pin.sym} 2080 350 0 0 {name=l46 lab=qn}
C {lab_pin.sym} 2120 380 0 0 {name=l47 lab=q_ta}
C {lab_pin.sym} 2120 350 0 0 {name=l48 lab=vss}
T {straight pair} 2140 390 0 0 0.15 0.15 {}
C {nfet.sym} 2500 350 0 0 {name=Nqbp l=20n nfin=3 nf=10}
C {lab_pin.sym} 2520 320 0 0 {name=l49 lab=qsp}
C {lab_pin.sym} 2480 350 0 0 {name=l50 lab=qp}
C {lab_pin.sym} 2520 380 0 0 {name=l51 lab=q_tb}
C {lab_pin.sym} 2520 350 0 0 {name=l52 lab=vss}
T {crossed pair, on while the sign is negative} 2540 390 0 0 0.15 0.15 {}
C {nfet.sym} 2900 350 0 0 {name=Nqbn l=20n nfin=3 nf=10}
C {lab_pin.sym} 2920 320 0 0 {name=l53 lab=qsn}
C {lab_pin.sym} 2880 350 0 0 {name=l54 lab=qn}
C {lab_pin.sym} 2920 380 0 0 {name=l55 lab=q_tb}
C {lab_pin.sym} 2920 350 0 0 {name=l56 lab=vss}
T {crossed pair} 2940 390 0 0 0.15 0.15 {}
C {nfet.sym} 100 600 0 0 {name=Nqsa l=20n nfin=3 nf=12}
C {lab_pin.sym} 120 570 0 0 {name=l57 lab=q_ta}
C {lab_pin.sym} 80 600 0 0 {name=l58 lab=c5b}
C {lab_pin.sym} 120 630 0 0 {name=l59 lab=q_tail}
C {lab_pin.sym} 120 600 0 0 {name=l60 lab=vss}
T {sign switch, 36 fins, so the tail below keeps 0.116 V at ss_cold} 140 640 0 0 0.15 0.15 {}
C {nfet.sym} 500 600 0 0 {name=Nqsb l=20n nfin=3 nf=12}
C {lab_pin.sym} 520 570 0 0 {name=l61 lab=q_tb}
C {lab_pin.sym} 480 600 0 0 {name=l62 lab=c5}
C {lab_pin.sym} 520 630 0 0 {name=l63 lab=q_tail}
C {lab_pin.sym} 520 600 0 0 {name=l64 lab=vss}
T {sign switch} 540 640 0 0 0.15 0.15 {}
C {nfet.sym} 900 600 0 0 {name=Nqt l=20n nfin=3 nf=20}
C {lab_pin.sym} 920 570 0 0 {name=l65 lab=q_tail}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 920 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l68 lab=vss}
T {20 x 3 fins: 150 uA at tt} 940 640 0 0 0.15 0.15 {}
C {res.sym} 1300 600 0 0 {name=Rqp value="\{800*rspread\}" m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1300 630 0 0 {name=l70 lab=qsp}
T {800 ohm: 120 mV a side at 150 uA} 1330 640 0 0 0.15 0.15 {}
C {res.sym} 1700 600 0 0 {name=Rqn value="\{800*rspread\}" m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1700 630 0 0 {name=l72 lab=qsn}
T {800 ohm} 1730 640 0 0 0.15 0.15 {}
C {capa.sym} 2100 600 0 0 {name=Cqp value="\{25f*cspread\}" m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l73 lab=qsp}
C {lab_pin.sym} 2100 630 0 0 {name=l74 lab=vss}
T {25f: slows the edges past the 31.25 ps quadrature spacing} 2130 640 0 0 0.15 0.15 {}
C {capa.sym} 2500 600 0 0 {name=Cqn value="\{25f*cspread\}" m=1}
C {lab_pin.sym} 2500 570 0 0 {name=l75 lab=qsn}
C {lab_pin.sym} 2500 630 0 0 {name=l76 lab=vss}
T {25f} 2530 640 0 0 0.15 0.15 {}
C {nfet.sym} 2900 600 0 0 {name=NPIp l=20n nfin=4 nf=12}
C {lab_pin.sym} 2920 570 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 2880 600 0 0 {name=l78 lab=isp}
C {lab_pin.sym} 2920 630 0 0 {name=l79 lab=itail}
C {lab_pin.sym} 2920 600 0 0 {name=l80 lab=vss}
T {I mixing pair, up to 16 units} 2940 640 0 0 0.15 0.15 {}
C {nfet.sym} 100 850 0 0 {name=NPIn l=20n nfin=4 nf=12}
C {lab_pin.sym} 120 820 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 80 850 0 0 {name=l82 lab=isn}
C {lab_pin.sym} 120 880 0 0 {name=l83 lab=itail}
C {lab_pin.sym} 120 850 0 0 {name=l84 lab=vss}
T {I mixing pair} 140 890 0 0 0.15 0.15 {}
C {nfet.sym} 500 850 0 0 {name=NPQp l=20n nfin=4 nf=12}
C {lab_pin.sym} 520 820 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 480 850 0 0 {name=l86 lab=qsp}
C {lab_pin.sym} 520 880 0 0 {name=l87 lab=qtail}
C {lab_pin.sym} 520 850 0 0 {name=l88 lab=vss}
T {Q mixing pair, up to 16 units} 540 890 0 0 0.15 0.15 {}
C {nfet.sym} 900 850 0 0 {name=NPQn l=20n nfin=4 nf=12}
C {lab_pin.sym} 920 820 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 880 850 0 0 {name=l90 lab=qsn}
C {lab_pin.sym} 920 880 0 0 {name=l91 lab=qtail}
C {lab_pin.sym} 920 850 0 0 {name=l92 lab=vss}
T {Q mixing pair} 940 890 0 0 0.15 0.15 {}
C {res.sym} 1300 850 0 0 {name=Rop value="\{200*rspread\}" m=1}
C {lab_pin.sym} 1300 820 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1300 880 0 0 {name=l94 lab=outp}
T {200 ohm: 120 mV a side at 600 uA} 1330 890 0 0 0.15 0.15 {}
C {res.sym} 1700 850 0 0 {name=Ron value="\{200*rspread\}" m=1}
C {lab_pin.sym} 1700 820 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1700 880 0 0 {name=l96 lab=outn}
T {200 ohm} 1730 890 0 0 0.15 0.15 {}
C {capa.sym} 2100 850 0 0 {name=Cop value="\{25f*cspread\}" m=1}
C {lab_pin.sym} 2100 820 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 2100 880 0 0 {name=l98 lab=vss}
T {25f: cml2cmos input and wiring} 2130 890 0 0 0.15 0.15 {}
C {capa.sym} 2500 850 0 0 {name=Con value="\{25f*cspread\}" m=1}
C {lab_pin.sym} 2500 820 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 2500 880 0 0 {name=l100 lab=vss}
T {25f} 2530 890 0 0 0.15 0.15 {}
C {nfet.sym} 2900 850 0 0 {name=Nc4in l=20n nfin=1 nf=1}
C {lab_pin.sym} 2920 820 0 0 {name=l101 lab=c4b}
C {lab_pin.sym} 2880 850 0 0 {name=l102 lab=c4}
C {lab_pin.sym} 2920 880 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2920 850 0 0 {name=l104 lab=vss}
T {1 fin logic} 2940 890 0 0 0.15 0.15 {}
C {pfet.sym} 100 1100 0 0 {name=Nc4ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 1070 0 0 {name=l105 lab=c4b}
C {lab_pin.sym} 80 1100 0 0 {name=l106 lab=c4}
C {lab_pin.sym} 120 1130 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 120 1100 0 0 {name=l108 lab=vdd}
T {1 fin logic} 140 1140 0 0 0.15 0.15 {}
C {nfet.sym} 500 1100 0 0 {name=Nc0in l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 1070 0 0 {name=l109 lab=c0b}
C {lab_pin.sym} 480 1100 0 0 {name=l110 lab=c0}
C {lab_pin.sym} 520 1130 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 520 1100 0 0 {name=l112 lab=vss}
T {1 fin logic} 540 1140 0 0 0.15 0.15 {}
C {pfet.sym} 900 1100 0 0 {name=Nc0ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 1070 0 0 {name=l113 lab=c0b}
C {lab_pin.sym} 880 1100 0 0 {name=l114 lab=c0}
C {lab_pin.sym} 920 1130 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 920 1100 0 0 {name=l116 lab=vdd}
T {1 fin logic} 940 1140 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1100 0 0 {name=Nc1in l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 1070 0 0 {name=l117 lab=c1b}
C {lab_pin.sym} 1280 1100 0 0 {name=l118 lab=c1}
C {lab_pin.sym} 1320 1130 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1320 1100 0 0 {name=l120 lab=vss}
T {1 fin logic} 1340 1140 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1100 0 0 {name=Nc1ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 1070 0 0 {name=l121 lab=c1b}
C {lab_pin.sym} 1680 1100 0 0 {name=l122 lab=c1}
C {lab_pin.sym} 1720 1130 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1720 1100 0 0 {name=l124 lab=vdd}
T {1 fin logic} 1740 1140 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1100 0 0 {name=Nc2in l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 1070 0 0 {name=l125 lab=c2b}
C {lab_pin.sym} 2080 1100 0 0 {name=l126 lab=c2}
C {lab_pin.sym} 2120 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2120 1100 0 0 {name=l128 lab=vss}
T {1 fin logic} 2140 1140 0 0 0.15 0.15 {}
C {pfet.sym} 2500 1100 0 0 {name=Nc2ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 1070 0 0 {name=l129 lab=c2b}
C {lab_pin.sym} 2480 1100 0 0 {name=l130 lab=c2}
C {lab_pin.sym} 2520 1130 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2520 1100 0 0 {name=l132 lab=vdd}
T {1 fin logic} 2540 1140 0 0 0.15 0.15 {}
C {nfet.sym} 2900 1100 0 0 {name=Nc3in l=20n nfin=1 nf=1}
C {lab_pin.sym} 2920 1070 0 0 {name=l133 lab=c3b}
C {lab_pin.sym} 2880 1100 0 0 {name=l134 lab=c3}
C {lab_pin.sym} 2920 1130 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2920 1100 0 0 {name=l136 lab=vss}
T {1 fin logic} 2940 1140 0 0 0.15 0.15 {}
C {pfet.sym} 100 1350 0 0 {name=Nc3ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 1320 0 0 {name=l137 lab=c3b}
C {lab_pin.sym} 80 1350 0 0 {name=l138 lab=c3}
C {lab_pin.sym} 120 1380 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 120 1350 0 0 {name=l140 lab=vdd}
T {1 fin logic} 140 1390 0 0 0.15 0.15 {}
C {nfet.sym} 500 1350 0 0 {name=Nh2mna l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 1320 0 0 {name=l141 lab=h2}
C {lab_pin.sym} 480 1350 0 0 {name=l142 lab=c4b}
C {lab_pin.sym} 520 1380 0 0 {name=l143 lab=c3}
C {lab_pin.sym} 520 1350 0 0 {name=l144 lab=vss}
T {c3 xor c4} 540 1390 0 0 0.15 0.15 {}
C {pfet.sym} 900 1350 0 0 {name=Nh2mpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 1320 0 0 {name=l145 lab=h2}
C {lab_pin.sym} 880 1350 0 0 {name=l146 lab=c4}
C {lab_pin.sym} 920 1380 0 0 {name=l147 lab=c3}
C {lab_pin.sym} 920 1350 0 0 {name=l148 lab=vdd}
T {c3 xor c4} 940 1390 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1350 0 0 {name=Nh2mnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 1320 0 0 {name=l149 lab=h2}
C {lab_pin.sym} 1280 1350 0 0 {name=l150 lab=c4}
C {lab_pin.sym} 1320 1380 0 0 {name=l151 lab=c3b}
C {lab_pin.sym} 1320 1350 0 0 {name=l152 lab=vss}
T {c3 xor c4} 1340 1390 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1350 0 0 {name=Nh2mpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 1320 0 0 {name=l153 lab=h2}
C {lab_pin.sym} 1680 1350 0 0 {name=l154 lab=c4b}
C {lab_pin.sym} 1720 1380 0 0 {name=l155 lab=c3b}
C {lab_pin.sym} 1720 1350 0 0 {name=l156 lab=vdd}
T {c3 xor c4} 1740 1390 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1350 0 0 {name=Nh2bmna l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 1320 0 0 {name=l157 lab=h2b}
C {lab_pin.sym} 2080 1350 0 0 {name=l158 lab=c4b}
C {lab_pin.sym} 2120 1380 0 0 {name=l159 lab=c3b}
C {lab_pin.sym} 2120 1350 0 0 {name=l160 lab=vss}
T {its complement} 2140 1390 0 0 0.15 0.15 {}
C {pfet.sym} 2500 1350 0 0 {name=Nh2bmpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 1320 0 0 {name=l161 lab=h2b}
C {lab_pin.sym} 2480 1350 0 0 {name=l162 lab=c4}
C {lab_pin.sym} 2520 1380 0 0 {name=l163 lab=c3b}
C {lab_pin.sym} 2520 1350 0 0 {name=l164 lab=vdd}
T {its complement} 2540 1390 0 0 0.15 0.15 {}
C {nfet.sym} 2900 1350 0 0 {name=Nh2bmnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 2920 1320 0 0 {name=l165 lab=h2b}
C {lab_pin.sym} 2880 1350 0 0 {name=l166 lab=c4}
C {lab_pin.sym} 2920 1380 0 0 {name=l167 lab=c3}
C {lab_pin.sym} 2920 1350 0 0 {name=l168 lab=vss}
T {its complement} 2940 1390 0 0 0.15 0.15 {}
C {pfet.sym} 100 1600 0 0 {name=Nh2bmpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 1570 0 0 {name=l169 lab=h2b}
C {lab_pin.sym} 80 1600 0 0 {name=l170 lab=c4b}
C {lab_pin.sym} 120 1630 0 0 {name=l171 lab=c3}
C {lab_pin.sym} 120 1600 0 0 {name=l172 lab=vdd}
T {its complement} 140 1640 0 0 0.15 0.15 {}
C {nfet.sym} 500 1600 0 0 {name=Nw2mna l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 1570 0 0 {name=l173 lab=w2}
C {lab_pin.sym} 480 1600 0 0 {name=l174 lab=c4b}
C {lab_pin.sym} 520 1630 0 0 {name=l175 lab=c2}
C {lab_pin.sym} 520 1600 0 0 {name=l176 lab=vss}
T {c2 xor c4} 540 1640 0 0 0.15 0.15 {}
C {pfet.sym} 900 1600 0 0 {name=Nw2mpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 1570 0 0 {name=l177 lab=w2}
C {lab_pin.sym} 880 1600 0 0 {name=l178 lab=c4}
C {lab_pin.sym} 920 1630 0 0 {name=l179 lab=c2}
C {lab_pin.sym} 920 1600 0 0 {name=l180 lab=vdd}
T {c2 xor c4} 940 1640 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1600 0 0 {name=Nw2mnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l181 lab=w2}
C {lab_pin.sym} 1280 1600 0 0 {name=l182 lab=c4}
C {lab_pin.sym} 1320 1630 0 0 {name=l183 lab=c2b}
C {lab_pin.sym} 1320 1600 0 0 {name=l184 lab=vss}
T {c2 xor c4} 1340 1640 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1600 0 0 {name=Nw2mpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 1570 0 0 {name=l185 lab=w2}
C {lab_pin.sym} 1680 1600 0 0 {name=l186 lab=c4b}
C {lab_pin.sym} 1720 1630 0 0 {name=l187 lab=c2b}
C {lab_pin.sym} 1720 1600 0 0 {name=l188 lab=vdd}
T {c2 xor c4} 1740 1640 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1600 0 0 {name=Nl2mna l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 1570 0 0 {name=l189 lab=l2}
C {lab_pin.sym} 2080 1600 0 0 {name=l190 lab=c4b}
C {lab_pin.sym} 2120 1630 0 0 {name=l191 lab=c1}
C {lab_pin.sym} 2120 1600 0 0 {name=l192 lab=vss}
T {c1 xor c4} 2140 1640 0 0 0.15 0.15 {}
C {pfet.sym} 2500 1600 0 0 {name=Nl2mpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 1570 0 0 {name=l193 lab=l2}
C {lab_pin.sym} 2480 1600 0 0 {name=l194 lab=c4}
C {lab_pin.sym} 2520 1630 0 0 {name=l195 lab=c1}
C {lab_pin.sym} 2520 1600 0 0 {name=l196 lab=vdd}
T {c1 xor c4} 2540 1640 0 0 0.15 0.15 {}
C {nfet.sym} 2900 1600 0 0 {name=Nl2mnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 2920 1570 0 0 {name=l197 lab=l2}
C {lab_pin.sym} 2880 1600 0 0 {name=l198 lab=c4}
C {lab_pin.sym} 2920 1630 0 0 {name=l199 lab=c1b}
C {lab_pin.sym} 2920 1600 0 0 {name=l200 lab=vss}
T {c1 xor c4} 2940 1640 0 0 0.15 0.15 {}
C {pfet.sym} 100 1850 0 0 {name=Nl2mpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 1820 0 0 {name=l201 lab=l2}
C {lab_pin.sym} 80 1850 0 0 {name=l202 lab=c4b}
C {lab_pin.sym} 120 1880 0 0 {name=l203 lab=c1b}
C {lab_pin.sym} 120 1850 0 0 {name=l204 lab=vdd}
T {c1 xor c4} 140 1890 0 0 0.15 0.15 {}
C {nfet.sym} 500 1850 0 0 {name=Nl2bmna l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 1820 0 0 {name=l205 lab=l2b}
C {lab_pin.sym} 480 1850 0 0 {name=l206 lab=c4b}
C {lab_pin.sym} 520 1880 0 0 {name=l207 lab=c1b}
C {lab_pin.sym} 520 1850 0 0 {name=l208 lab=vss}
T {its complement} 540 1890 0 0 0.15 0.15 {}
C {pfet.sym} 900 1850 0 0 {name=Nl2bmpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 1820 0 0 {name=l209 lab=l2b}
C {lab_pin.sym} 880 1850 0 0 {name=l210 lab=c4}
C {lab_pin.sym} 920 1880 0 0 {name=l211 lab=c1b}
C {lab_pin.sym} 920 1850 0 0 {name=l212 lab=vdd}
T {its complement} 940 1890 0 0 0.15 0.15 {}
C {nfet.sym} 1300 1850 0 0 {name=Nl2bmnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 1820 0 0 {name=l213 lab=l2b}
C {lab_pin.sym} 1280 1850 0 0 {name=l214 lab=c4}
C {lab_pin.sym} 1320 1880 0 0 {name=l215 lab=c1}
C {lab_pin.sym} 1320 1850 0 0 {name=l216 lab=vss}
T {its complement} 1340 1890 0 0 0.15 0.15 {}
C {pfet.sym} 1700 1850 0 0 {name=Nl2bmpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 1820 0 0 {name=l217 lab=l2b}
C {lab_pin.sym} 1680 1850 0 0 {name=l218 lab=c4b}
C {lab_pin.sym} 1720 1880 0 0 {name=l219 lab=c1}
C {lab_pin.sym} 1720 1850 0 0 {name=l220 lab=vdd}
T {its complement} 1740 1890 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1850 0 0 {name=Nw0mna l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 1820 0 0 {name=l221 lab=w0}
C {lab_pin.sym} 2080 1850 0 0 {name=l222 lab=c4b}
C {lab_pin.sym} 2120 1880 0 0 {name=l223 lab=c0}
C {lab_pin.sym} 2120 1850 0 0 {name=l224 lab=vss}
T {c0 xor c4} 2140 1890 0 0 0.15 0.15 {}
C {pfet.sym} 2500 1850 0 0 {name=Nw0mpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 1820 0 0 {name=l225 lab=w0}
C {lab_pin.sym} 2480 1850 0 0 {name=l226 lab=c4}
C {lab_pin.sym} 2520 1880 0 0 {name=l227 lab=c0}
C {lab_pin.sym} 2520 1850 0 0 {name=l228 lab=vdd}
T {c0 xor c4} 2540 1890 0 0 0.15 0.15 {}
C {nfet.sym} 2900 1850 0 0 {name=Nw0mnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 2920 1820 0 0 {name=l229 lab=w0}
C {lab_pin.sym} 2880 1850 0 0 {name=l230 lab=c4}
C {lab_pin.sym} 2920 1880 0 0 {name=l231 lab=c0b}
C {lab_pin.sym} 2920 1850 0 0 {name=l232 lab=vss}
T {c0 xor c4} 2940 1890 0 0 0.15 0.15 {}
C {pfet.sym} 100 2100 0 0 {name=Nw0mpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 2070 0 0 {name=l233 lab=w0}
C {lab_pin.sym} 80 2100 0 0 {name=l234 lab=c4b}
C {lab_pin.sym} 120 2130 0 0 {name=l235 lab=c0b}
C {lab_pin.sym} 120 2100 0 0 {name=l236 lab=vdd}
T {c0 xor c4} 140 2140 0 0 0.15 0.15 {}
C {nfet.sym} 500 2100 0 0 {name=Nh1gna l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 2070 0 0 {name=l237 lab=h1b}
C {lab_pin.sym} 480 2100 0 0 {name=l238 lab=h2}
C {lab_pin.sym} 520 2130 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 520 2100 0 0 {name=l240 lab=vss}
T {row thermometer} 540 2140 0 0 0.15 0.15 {}
C {nfet.sym} 900 2100 0 0 {name=Nh1gnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 2070 0 0 {name=l241 lab=h1b}
C {lab_pin.sym} 880 2100 0 0 {name=l242 lab=w2}
C {lab_pin.sym} 920 2130 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 920 2100 0 0 {name=l244 lab=vss}
T {row thermometer} 940 2140 0 0 0.15 0.15 {}
C {pfet.sym} 1300 2100 0 0 {name=Nh1gpa l=20n nfin=2 nf=1}
C {lab_pin.sym} 1320 2070 0 0 {name=l245 lab=h1b}
C {lab_pin.sym} 1280 2100 0 0 {name=l246 lab=h2}
C {lab_pin.sym} 1320 2130 0 0 {name=l247 lab=h1g_x}
C {lab_pin.sym} 1320 2100 0 0 {name=l248 lab=vdd}
T {row thermometer} 1340 2140 0 0 0.15 0.15 {}
C {pfet.sym} 1700 2100 0 0 {name=Nh1gpb l=20n nfin=2 nf=1}
C {lab_pin.sym} 1720 2070 0 0 {name=l249 lab=h1g_x}
C {lab_pin.sym} 1680 2100 0 0 {name=l250 lab=w2}
C {lab_pin.sym} 1720 2130 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1720 2100 0 0 {name=l252 lab=vdd}
T {row thermometer} 1740 2140 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2100 0 0 {name=Nh1in l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 2070 0 0 {name=l253 lab=h1}
C {lab_pin.sym} 2080 2100 0 0 {name=l254 lab=h1b}
C {lab_pin.sym} 2120 2130 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2120 2100 0 0 {name=l256 lab=vss}
T {1 fin logic} 2140 2140 0 0 0.15 0.15 {}
C {pfet.sym} 2500 2100 0 0 {name=Nh1ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 2070 0 0 {name=l257 lab=h1}
C {lab_pin.sym} 2480 2100 0 0 {name=l258 lab=h1b}
C {lab_pin.sym} 2520 2130 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 2520 2100 0 0 {name=l260 lab=vdd}
T {1 fin logic} 2540 2140 0 0 0.15 0.15 {}
C {nfet.sym} 2900 2100 0 0 {name=Nh3gna l=20n nfin=2 nf=1}
C {lab_pin.sym} 2920 2070 0 0 {name=l261 lab=h3b}
C {lab_pin.sym} 2880 2100 0 0 {name=l262 lab=h2}
C {lab_pin.sym} 2920 2130 0 0 {name=l263 lab=h3g_x}
C {lab_pin.sym} 2920 2100 0 0 {name=l264 lab=vss}
T {row thermometer} 2940 2140 0 0 0.15 0.15 {}
C {nfet.sym} 100 2350 0 0 {name=Nh3gnb l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 2320 0 0 {name=l265 lab=h3g_x}
C {lab_pin.sym} 80 2350 0 0 {name=l266 lab=w2}
C {lab_pin.sym} 120 2380 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 120 2350 0 0 {name=l268 lab=vss}
T {row thermometer} 140 2390 0 0 0.15 0.15 {}
C {pfet.sym} 500 2350 0 0 {name=Nh3gpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 2320 0 0 {name=l269 lab=h3b}
C {lab_pin.sym} 480 2350 0 0 {name=l270 lab=h2}
C {lab_pin.sym} 520 2380 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 520 2350 0 0 {name=l272 lab=vdd}
T {row thermometer} 540 2390 0 0 0.15 0.15 {}
C {pfet.sym} 900 2350 0 0 {name=Nh3gpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 2320 0 0 {name=l273 lab=h3b}
C {lab_pin.sym} 880 2350 0 0 {name=l274 lab=w2}
C {lab_pin.sym} 920 2380 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 920 2350 0 0 {name=l276 lab=vdd}
T {row thermometer} 940 2390 0 0 0.15 0.15 {}
C {nfet.sym} 1300 2350 0 0 {name=Nh3in l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 2320 0 0 {name=l277 lab=h3}
C {lab_pin.sym} 1280 2350 0 0 {name=l278 lab=h3b}
C {lab_pin.sym} 1320 2380 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 1320 2350 0 0 {name=l280 lab=vss}
T {1 fin logic} 1340 2390 0 0 0.15 0.15 {}
C {pfet.sym} 1700 2350 0 0 {name=Nh3ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 2320 0 0 {name=l281 lab=h3}
C {lab_pin.sym} 1680 2350 0 0 {name=l282 lab=h3b}
C {lab_pin.sym} 1720 2380 0 0 {name=l283 lab=vdd}
C {lab_pin.sym} 1720 2350 0 0 {name=l284 lab=vdd}
T {1 fin logic} 1740 2390 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2350 0 0 {name=Nl1gna l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 2320 0 0 {name=l285 lab=l1b}
C {lab_pin.sym} 2080 2350 0 0 {name=l286 lab=l2}
C {lab_pin.sym} 2120 2380 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2120 2350 0 0 {name=l288 lab=vss}
T {column thermometer} 2140 2390 0 0 0.15 0.15 {}
C {nfet.sym} 2500 2350 0 0 {name=Nl1gnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 2320 0 0 {name=l289 lab=l1b}
C {lab_pin.sym} 2480 2350 0 0 {name=l290 lab=w0}
C {lab_pin.sym} 2520 2380 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 2520 2350 0 0 {name=l292 lab=vss}
T {column thermometer} 2540 2390 0 0 0.15 0.15 {}
C {pfet.sym} 2900 2350 0 0 {name=Nl1gpa l=20n nfin=2 nf=1}
C {lab_pin.sym} 2920 2320 0 0 {name=l293 lab=l1b}
C {lab_pin.sym} 2880 2350 0 0 {name=l294 lab=l2}
C {lab_pin.sym} 2920 2380 0 0 {name=l295 lab=l1g_x}
C {lab_pin.sym} 2920 2350 0 0 {name=l296 lab=vdd}
T {column thermometer} 2940 2390 0 0 0.15 0.15 {}
C {pfet.sym} 100 2600 0 0 {name=Nl1gpb l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 2570 0 0 {name=l297 lab=l1g_x}
C {lab_pin.sym} 80 2600 0 0 {name=l298 lab=w0}
C {lab_pin.sym} 120 2630 0 0 {name=l299 lab=vdd}
C {lab_pin.sym} 120 2600 0 0 {name=l300 lab=vdd}
T {column thermometer} 140 2640 0 0 0.15 0.15 {}
C {nfet.sym} 500 2600 0 0 {name=Nl1in l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 2570 0 0 {name=l301 lab=l1}
C {lab_pin.sym} 480 2600 0 0 {name=l302 lab=l1b}
C {lab_pin.sym} 520 2630 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 520 2600 0 0 {name=l304 lab=vss}
T {1 fin logic} 540 2640 0 0 0.15 0.15 {}
C {pfet.sym} 900 2600 0 0 {name=Nl1ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 2570 0 0 {name=l305 lab=l1}
C {lab_pin.sym} 880 2600 0 0 {name=l306 lab=l1b}
C {lab_pin.sym} 920 2630 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 920 2600 0 0 {name=l308 lab=vdd}
T {1 fin logic} 940 2640 0 0 0.15 0.15 {}
C {nfet.sym} 1300 2600 0 0 {name=Nl3gna l=20n nfin=2 nf=1}
C {lab_pin.sym} 1320 2570 0 0 {name=l309 lab=l3b}
C {lab_pin.sym} 1280 2600 0 0 {name=l310 lab=l2}
C {lab_pin.sym} 1320 2630 0 0 {name=l311 lab=l3g_x}
C {lab_pin.sym} 1320 2600 0 0 {name=l312 lab=vss}
T {column thermometer} 1340 2640 0 0 0.15 0.15 {}
C {nfet.sym} 1700 2600 0 0 {name=Nl3gnb l=20n nfin=2 nf=1}
C {lab_pin.sym} 1720 2570 0 0 {name=l313 lab=l3g_x}
C {lab_pin.sym} 1680 2600 0 0 {name=l314 lab=w0}
C {lab_pin.sym} 1720 2630 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1720 2600 0 0 {name=l316 lab=vss}
T {column thermometer} 1740 2640 0 0 0.15 0.15 {}
C {pfet.sym} 2100 2600 0 0 {name=Nl3gpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 2570 0 0 {name=l317 lab=l3b}
C {lab_pin.sym} 2080 2600 0 0 {name=l318 lab=l2}
C {lab_pin.sym} 2120 2630 0 0 {name=l319 lab=vdd}
C {lab_pin.sym} 2120 2600 0 0 {name=l320 lab=vdd}
T {column thermometer} 2140 2640 0 0 0.15 0.15 {}
C {pfet.sym} 2500 2600 0 0 {name=Nl3gpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 2570 0 0 {name=l321 lab=l3b}
C {lab_pin.sym} 2480 2600 0 0 {name=l322 lab=w0}
C {lab_pin.sym} 2520 2630 0 0 {name=l323 lab=vdd}
C {lab_pin.sym} 2520 2600 0 0 {name=l324 lab=vdd}
T {column thermometer} 2540 2640 0 0 0.15 0.15 {}
C {nfet.sym} 2900 2600 0 0 {name=Nl3in l=20n nfin=1 nf=1}
C {lab_pin.sym} 2920 2570 0 0 {name=l325 lab=l3}
C {lab_pin.sym} 2880 2600 0 0 {name=l326 lab=l3b}
C {lab_pin.sym} 2920 2630 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 2920 2600 0 0 {name=l328 lab=vss}
T {1 fin logic} 2940 2640 0 0 0.15 0.15 {}
C {pfet.sym} 100 2850 0 0 {name=Nl3ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 2820 0 0 {name=l329 lab=l3}
C {lab_pin.sym} 80 2850 0 0 {name=l330 lab=l3b}
C {lab_pin.sym} 120 2880 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 120 2850 0 0 {name=l332 lab=vdd}
T {1 fin logic} 140 2890 0 0 0.15 0.15 {}
C {nfet.sym} 500 2850 0 0 {name=Nc5in l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 2820 0 0 {name=l333 lab=c5b}
C {lab_pin.sym} 480 2850 0 0 {name=l334 lab=c5}
C {lab_pin.sym} 520 2880 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 520 2850 0 0 {name=l336 lab=vss}
T {1 fin logic} 540 2890 0 0 0.15 0.15 {}
C {pfet.sym} 900 2850 0 0 {name=Nc5ip l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 2820 0 0 {name=l337 lab=c5b}
C {lab_pin.sym} 880 2850 0 0 {name=l338 lab=c5}
C {lab_pin.sym} 920 2880 0 0 {name=l339 lab=vdd}
C {lab_pin.sym} 920 2850 0 0 {name=l340 lab=vdd}
T {1 fin logic} 940 2890 0 0 0.15 0.15 {}
C {nfet.sym} 1300 2850 0 0 {name=Nnegmna l=20n nfin=1 nf=1}
C {lab_pin.sym} 1320 2820 0 0 {name=l341 lab=neg_i}
C {lab_pin.sym} 1280 2850 0 0 {name=l342 lab=c4b}
C {lab_pin.sym} 1320 2880 0 0 {name=l343 lab=c5}
C {lab_pin.sym} 1320 2850 0 0 {name=l344 lab=vss}
T {c5 xor c4} 1340 2890 0 0 0.15 0.15 {}
C {pfet.sym} 1700 2850 0 0 {name=Nnegmpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 1720 2820 0 0 {name=l345 lab=neg_i}
C {lab_pin.sym} 1680 2850 0 0 {name=l346 lab=c4}
C {lab_pin.sym} 1720 2880 0 0 {name=l347 lab=c5}
C {lab_pin.sym} 1720 2850 0 0 {name=l348 lab=vdd}
T {c5 xor c4} 1740 2890 0 0 0.15 0.15 {}
C {nfet.sym} 2100 2850 0 0 {name=Nnegmnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 2120 2820 0 0 {name=l349 lab=neg_i}
C {lab_pin.sym} 2080 2850 0 0 {name=l350 lab=c4}
C {lab_pin.sym} 2120 2880 0 0 {name=l351 lab=c5b}
C {lab_pin.sym} 2120 2850 0 0 {name=l352 lab=vss}
T {c5 xor c4} 2140 2890 0 0 0.15 0.15 {}
C {pfet.sym} 2500 2850 0 0 {name=Nnegmpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 2520 2820 0 0 {name=l353 lab=neg_i}
C {lab_pin.sym} 2480 2850 0 0 {name=l354 lab=c4b}
C {lab_pin.sym} 2520 2880 0 0 {name=l355 lab=c5b}
C {lab_pin.sym} 2520 2850 0 0 {name=l356 lab=vdd}
T {c5 xor c4} 2540 2890 0 0 0.15 0.15 {}
C {nfet.sym} 2900 2850 0 0 {name=Nnegbmna l=20n nfin=1 nf=1}
C {lab_pin.sym} 2920 2820 0 0 {name=l357 lab=neg_ib}
C {lab_pin.sym} 2880 2850 0 0 {name=l358 lab=c4b}
C {lab_pin.sym} 2920 2880 0 0 {name=l359 lab=c5b}
C {lab_pin.sym} 2920 2850 0 0 {name=l360 lab=vss}
T {its complement} 2940 2890 0 0 0.15 0.15 {}
C {pfet.sym} 100 3100 0 0 {name=Nnegbmpa l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 3070 0 0 {name=l361 lab=neg_ib}
C {lab_pin.sym} 80 3100 0 0 {name=l362 lab=c4}
C {lab_pin.sym} 120 3130 0 0 {name=l363 lab=c5b}
C {lab_pin.sym} 120 3100 0 0 {name=l364 lab=vdd}
T {its complement} 140 3140 0 0 0.15 0.15 {}
C {nfet.sym} 500 3100 0 0 {name=Nnegbmnb l=20n nfin=1 nf=1}
C {lab_pin.sym} 520 3070 0 0 {name=l365 lab=neg_ib}
C {lab_pin.sym} 480 3100 0 0 {name=l366 lab=c4}
C {lab_pin.sym} 520 3130 0 0 {name=l367 lab=c5}
C {lab_pin.sym} 520 3100 0 0 {name=l368 lab=vss}
T {its complement} 540 3140 0 0 0.15 0.15 {}
C {pfet.sym} 900 3100 0 0 {name=Nnegbmpb l=20n nfin=1 nf=1}
C {lab_pin.sym} 920 3070 0 0 {name=l369 lab=neg_ib}
C {lab_pin.sym} 880 3100 0 0 {name=l370 lab=c4b}
C {lab_pin.sym} 920 3130 0 0 {name=l371 lab=c5}
C {lab_pin.sym} 920 3100 0 0 {name=l372 lab=vdd}
T {its complement} 940 3140 0 0 0.15 0.15 {}
C {pi_unit.sym} 400 2400 0 0 {name=xu[15:0]}
C {lab_pin.sym} 320 2300 0 0 {name=l373 lab=c4,vss*3,h3*4,h2*4,h1*4}
C {lab_pin.sym} 320 2330 0 0 {name=l374 lab=vss,h3*3,h2*4,h1*4,vdd*4}
C {lab_pin.sym} 320 2360 0 0 {name=l375 lab=vss,l3,l2,l1,vss,l3,l2,l1,vss,l3,l2,l1,vss,l3,l2,l1}
C {lab_pin.sym} 320 2390 0 0 {name=l376 lab=c4b,vdd*3,h3b*4,h2b*4,h1b*4}
C {lab_pin.sym} 320 2420 0 0 {name=l377 lab=vdd,h3b*3,h2b*4,h1b*4,vss*4}
C {lab_pin.sym} 320 2450 0 0 {name=l378 lab=vdd,l3b,l2b,l1b,vdd,l3b,l2b,l1b,vdd,l3b,l2b,l1b,vdd,l3b,l2b,l1b}
C {lab_pin.sym} 320 2480 0 0 {name=l379 lab=ib}
C {lab_pin.sym} 480 2300 0 0 {name=l380 lab=qtail}
C {lab_pin.sym} 480 2330 0 0 {name=l381 lab=itail}
C {lab_pin.sym} 480 2480 0 0 {name=l382 lab=vss}
T {unit j = 4a + b steers to Q when ww > j, rows a and columns b from the thermometers} 340 2540 0 0 0.15 0.15 {}
