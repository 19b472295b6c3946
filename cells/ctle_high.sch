v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p1 lab=inn}
C {opin.sym} -400 120 0 0 {name=p2 lab=outp}
C {opin.sym} -400 180 0 0 {name=p3 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p4 lab=eq0}
C {ipin.sym} -400 300 0 0 {name=p5 lab=eq1}
C {ipin.sym} -400 360 0 0 {name=p6 lab=eq2}
C {ipin.sym} -400 420 0 0 {name=p7 lab=eq3}
C {ipin.sym} -400 480 0 0 {name=p8 lab=pd}
C {ipin.sym} -400 540 0 0 {name=p9 lab=ib}
C {iopin.sym} -400 600 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 660 0 0 {name=p11 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{205*rspread\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
T {205 ohm: 0.6 mA, drop 0.146 V at ff_hot (R x1.15)} 60 -10 0 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=R2 value="\{205*rspread\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=outn}
T {205 ohm: 0.6 mA, drop 0.146 V at ff_hot (R x1.15)} 60 190 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=N1 l=20n nfin=4 nf=40}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {160 fins: gm 9.8 mS at 0.6 mA, high gm/ID for the boost} 690 -10 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 200 0 0 {name=N2 l=20n nfin=4 nf=40}
C {lab_pin.sym} 620 170 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 230 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 620 200 0 0 {name=l12 lab=vss}
T {160 fins: gm 9.8 mS at 0.6 mA, high gm/ID for the boost} 690 190 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 400 0 0 {name=N3 l=20n nfin=4 nf=25}
C {lab_pin.sym} 620 370 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 580 400 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 620 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l16 lab=vss}
T {100 fins: 0.6 mA from 12.5 uA at 0.26 V VDS} 690 390 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 600 0 0 {name=N4 l=20n nfin=4 nf=25}
C {lab_pin.sym} 620 570 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 580 600 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 620 630 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l20 lab=vss}
T {100 fins: 0.6 mA from 12.5 uA at 0.26 V VDS} 690 590 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 800 0 0 {name=N5 l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 770 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 580 800 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 620 830 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l24 lab=vss}
T {2 fins: 6 uA a fin at 12.5 uA, the tails mirror it} 690 790 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 1000 0 0 {name=N6 l=20n nfin=4 nf=2}
C {lab_pin.sym} 620 970 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 580 1000 0 0 {name=l26 lab=pd}
C {lab_pin.sym} 620 1030 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 620 1000 0 0 {name=l28 lab=vss}
T {8 fins: pd holds ib under 25 mV, so the tails are off} 690 990 0 0 0 0.2 0.2 {}
C {res.sym} 1400 0 0 0 {name=R3 value="\{415*rspread\}" m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 1400 30 0 0 {name=l30 lab=sn}
T {415 ohm: code 15 degeneration, gm R/2 about 2.0 (9.7 dB shelf on the steep band), for 17 dB at ss, 100 C with R and C x0.85} 1460 -10 0 0 0 0.2 0.2 {}
C {capa.sym} 1400 200 0 0 {name=C1 value="\{27f*cspread\}" m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 1400 230 0 0 {name=l32 lab=sn}
T {27 fF: code 0 capacitance, zero near 34 GHz with 174 ohm, kept small for code 0 at R and C x1.15 and for the first step at ss_hot} 1460 190 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=N10 l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 1270 0 0 {name=l33 lab=eqb0}
C {lab_pin.sym} -20 1300 0 0 {name=l34 lab=eq0}
C {lab_pin.sym} 20 1330 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l36 lab=vdd}
T {2 fins: static gate drive of the R switches} 90 1290 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 1300 0 0 {name=N20 l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 1270 0 0 {name=l37 lab=eqb0}
C {lab_pin.sym} 580 1300 0 0 {name=l38 lab=eq0}
C {lab_pin.sym} 620 1330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l40 lab=vss}
T {2 fins: static gate drive of the R switches} 690 1290 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 1500 0 0 {name=N11 l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 1470 0 0 {name=l41 lab=eqb1}
C {lab_pin.sym} -20 1500 0 0 {name=l42 lab=eq1}
C {lab_pin.sym} 20 1530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l44 lab=vdd}
T {2 fins: static gate drive of the R switches} 90 1490 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 1500 0 0 {name=N21 l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 1470 0 0 {name=l45 lab=eqb1}
C {lab_pin.sym} 580 1500 0 0 {name=l46 lab=eq1}
C {lab_pin.sym} 620 1530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l48 lab=vss}
T {2 fins: static gate drive of the R switches} 690 1490 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 1700 0 0 {name=N12 l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 1670 0 0 {name=l49 lab=eqb2}
C {lab_pin.sym} -20 1700 0 0 {name=l50 lab=eq2}
C {lab_pin.sym} 20 1730 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 1700 0 0 {name=l52 lab=vdd}
T {2 fins: static gate drive of the R switches} 90 1690 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 1700 0 0 {name=N22 l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 1670 0 0 {name=l53 lab=eqb2}
C {lab_pin.sym} 580 1700 0 0 {name=l54 lab=eq2}
C {lab_pin.sym} 620 1730 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 1700 0 0 {name=l56 lab=vss}
T {2 fins: static gate drive of the R switches} 690 1690 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 1900 0 0 {name=N13 l=20n nfin=2 nf=1}
C {lab_pin.sym} 20 1870 0 0 {name=l57 lab=eqb3}
C {lab_pin.sym} -20 1900 0 0 {name=l58 lab=eq3}
C {lab_pin.sym} 20 1930 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 1900 0 0 {name=l60 lab=vdd}
T {2 fins: static gate drive of the R switches} 90 1890 0 0 0 0.2 0.2 {}
C {nfet.sym} 600 1900 0 0 {name=N23 l=20n nfin=2 nf=1}
C {lab_pin.sym} 620 1870 0 0 {name=l61 lab=eqb3}
C {lab_pin.sym} 580 1900 0 0 {name=l62 lab=eq3}
C {lab_pin.sym} 620 1930 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 1900 0 0 {name=l64 lab=vss}
T {2 fins: static gate drive of the R switches} 690 1890 0 0 0 0.2 0.2 {}
C {res.sym} 1400 400 0 0 {name=R10 value="\{1993*rspread\}" m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l65 lab=sp}
C {lab_pin.sym} 1400 430 0 0 {name=l66 lab=ra0}
T {1993: half of the 4.49k segment less the switch's 504 ohm at tt} 1460 390 0 0 0 0.2 0.2 {}
C {res.sym} 1400 600 0 0 {name=R11 value="\{1993*rspread\}" m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l67 lab=rb0}
C {lab_pin.sym} 1400 630 0 0 {name=l68 lab=sn}
T {1993: half of the 4.49k segment less the switch's 504 ohm at tt} 1460 590 0 0 0 0.2 0.2 {}
C {nfet.sym} 2000 400 0 0 {name=N30 l=20n nfin=4 nf=4}
C {lab_pin.sym} 2020 370 0 0 {name=l69 lab=ra0}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=eqb0}
C {lab_pin.sym} 2020 430 0 0 {name=l71 lab=rb0}
C {lab_pin.sym} 2020 400 0 0 {name=l72 lab=vss}
T {16 fins: 504 ohm on at tt, 406 to 643 over the corners} 2090 390 0 0 0 0.2 0.2 {}
C {res.sym} 1400 800 0 0 {name=R12 value="\{996.5*rspread\}" m=1}
C {lab_pin.sym} 1400 770 0 0 {name=l73 lab=sp}
C {lab_pin.sym} 1400 830 0 0 {name=l74 lab=ra1}
T {996.5: half of the 2.245k segment less the switch's 252 ohm at tt} 1460 790 0 0 0 0.2 0.2 {}
C {res.sym} 1400 1000 0 0 {name=R13 value="\{996.5*rspread\}" m=1}
C {lab_pin.sym} 1400 970 0 0 {name=l75 lab=rb1}
C {lab_pin.sym} 1400 1030 0 0 {name=l76 lab=sn}
T {996.5: half of the 2.245k segment less the switch's 252 ohm at tt} 1460 990 0 0 0 0.2 0.2 {}
C {nfet.sym} 2000 800 0 0 {name=N31 l=20n nfin=4 nf=8}
C {lab_pin.sym} 2020 770 0 0 {name=l77 lab=ra1}
C {lab_pin.sym} 1980 800 0 0 {name=l78 lab=eqb1}
C {lab_pin.sym} 2020 830 0 0 {name=l79 lab=rb1}
C {lab_pin.sym} 2020 800 0 0 {name=l80 lab=vss}
T {32 fins: 252 ohm on at tt, 203 to 321 over the corners} 2090 790 0 0 0 0.2 0.2 {}
C {res.sym} 1400 1200 0 0 {name=R14 value="\{498*rspread\}" m=1}
C {lab_pin.sym} 1400 1170 0 0 {name=l81 lab=sp}
C {lab_pin.sym} 1400 1230 0 0 {name=l82 lab=ra2}
T {498: half of the 1.122k segment less the switch's 126 ohm at tt} 1460 1190 0 0 0 0.2 0.2 {}
C {res.sym} 1400 1400 0 0 {name=R15 value="\{498*rspread\}" m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l83 lab=rb2}
C {lab_pin.sym} 1400 1430 0 0 {name=l84 lab=sn}
T {498: half of the 1.122k segment less the switch's 126 ohm at tt} 1460 1390 0 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1200 0 0 {name=N32 l=20n nfin=4 nf=16}
C {lab_pin.sym} 2020 1170 0 0 {name=l85 lab=ra2}
C {lab_pin.sym} 1980 1200 0 0 {name=l86 lab=eqb2}
C {lab_pin.sym} 2020 1230 0 0 {name=l87 lab=rb2}
C {lab_pin.sym} 2020 1200 0 0 {name=l88 lab=vss}
T {64 fins: 126 ohm on at tt, 102 to 161 over the corners} 2090 1190 0 0 0 0.2 0.2 {}
C {res.sym} 1400 1600 0 0 {name=R16 value="\{249*rspread\}" m=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l89 lab=sp}
C {lab_pin.sym} 1400 1630 0 0 {name=l90 lab=ra3}
T {249: half of the 561 ohm segment less the switch's 63 ohm at tt} 1460 1590 0 0 0 0.2 0.2 {}
C {res.sym} 1400 1800 0 0 {name=R17 value="\{249*rspread\}" m=1}
C {lab_pin.sym} 1400 1770 0 0 {name=l91 lab=rb3}
C {lab_pin.sym} 1400 1830 0 0 {name=l92 lab=sn}
T {249: half of the 561 ohm segment less the switch's 63 ohm at tt} 1460 1790 0 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1600 0 0 {name=N33 l=20n nfin=4 nf=32}
C {lab_pin.sym} 2020 1570 0 0 {name=l93 lab=ra3}
C {lab_pin.sym} 1980 1600 0 0 {name=l94 lab=eqb3}
C {lab_pin.sym} 2020 1630 0 0 {name=l95 lab=rb3}
C {lab_pin.sym} 2020 1600 0 0 {name=l96 lab=vss}
T {128 fins: 63 ohm on at tt, 51 to 80 over the corners} 2090 1590 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 0 0 0 {name=C10 value="\{45f*cspread\}" m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l97 lab=sp}
C {lab_pin.sym} 2800 30 0 0 {name=l98 lab=cp0}
T {45f a side: 22.5f differential, weight 1} 2860 -10 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 200 0 0 {name=C11 value="\{45f*cspread\}" m=1}
C {lab_pin.sym} 2800 170 0 0 {name=l99 lab=sn}
C {lab_pin.sym} 2800 230 0 0 {name=l100 lab=cn0}
T {45f a side: 22.5f differential, weight 1} 2860 190 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 0 0 0 {name=N40 l=20n nfin=4 nf=12}
C {lab_pin.sym} 3420 -30 0 0 {name=l101 lab=cp0}
C {lab_pin.sym} 3380 0 0 0 {name=l102 lab=eq0}
C {lab_pin.sym} 3420 30 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=l104 lab=vss}
T {48 fins: 110 ohm on, the cap is 442 ohm at 8 GHz} 3490 -10 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 200 0 0 {name=N41 l=20n nfin=4 nf=12}
C {lab_pin.sym} 3420 170 0 0 {name=l105 lab=cn0}
C {lab_pin.sym} 3380 200 0 0 {name=l106 lab=eq0}
C {lab_pin.sym} 3420 230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3420 200 0 0 {name=l108 lab=vss}
T {48 fins: 110 ohm on, the cap is 442 ohm at 8 GHz} 3490 190 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 400 0 0 {name=C12 value="\{90f*cspread\}" m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l109 lab=sp}
C {lab_pin.sym} 2800 430 0 0 {name=l110 lab=cp1}
T {90f a side: 45f differential, weight 2} 2860 390 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 600 0 0 {name=C13 value="\{90f*cspread\}" m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l111 lab=sn}
C {lab_pin.sym} 2800 630 0 0 {name=l112 lab=cn1}
T {90f a side: 45f differential, weight 2} 2860 590 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 400 0 0 {name=N42 l=20n nfin=4 nf=24}
C {lab_pin.sym} 3420 370 0 0 {name=l113 lab=cp1}
C {lab_pin.sym} 3380 400 0 0 {name=l114 lab=eq1}
C {lab_pin.sym} 3420 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 3420 400 0 0 {name=l116 lab=vss}
T {96 fins: 55 ohm on, the cap is 221 ohm at 8 GHz} 3490 390 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 600 0 0 {name=N43 l=20n nfin=4 nf=24}
C {lab_pin.sym} 3420 570 0 0 {name=l117 lab=cn1}
C {lab_pin.sym} 3380 600 0 0 {name=l118 lab=eq1}
C {lab_pin.sym} 3420 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3420 600 0 0 {name=l120 lab=vss}
T {96 fins: 55 ohm on, the cap is 221 ohm at 8 GHz} 3490 590 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 800 0 0 {name=C14 value="\{180f*cspread\}" m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l121 lab=sp}
C {lab_pin.sym} 2800 830 0 0 {name=l122 lab=cp2}
T {180f a side: 90f differential, weight 4} 2860 790 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 1000 0 0 {name=C15 value="\{180f*cspread\}" m=1}
C {lab_pin.sym} 2800 970 0 0 {name=l123 lab=sn}
C {lab_pin.sym} 2800 1030 0 0 {name=l124 lab=cn2}
T {180f a side: 90f differential, weight 4} 2860 990 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 800 0 0 {name=N44 l=20n nfin=4 nf=48}
C {lab_pin.sym} 3420 770 0 0 {name=l125 lab=cp2}
C {lab_pin.sym} 3380 800 0 0 {name=l126 lab=eq2}
C {lab_pin.sym} 3420 830 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 3420 800 0 0 {name=l128 lab=vss}
T {192 fins: 27 ohm on, the cap is 111 ohm at 8 GHz} 3490 790 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 1000 0 0 {name=N45 l=20n nfin=4 nf=48}
C {lab_pin.sym} 3420 970 0 0 {name=l129 lab=cn2}
C {lab_pin.sym} 3380 1000 0 0 {name=l130 lab=eq2}
C {lab_pin.sym} 3420 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 3420 1000 0 0 {name=l132 lab=vss}
T {192 fins: 27 ohm on, the cap is 111 ohm at 8 GHz} 3490 990 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 1200 0 0 {name=C16 value="\{360f*cspread\}" m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l133 lab=sp}
C {lab_pin.sym} 2800 1230 0 0 {name=l134 lab=cp3}
T {360f a side: 180f differential, weight 8} 2860 1190 0 0 0 0.2 0.2 {}
C {capa.sym} 2800 1400 0 0 {name=C17 value="\{360f*cspread\}" m=1}
C {lab_pin.sym} 2800 1370 0 0 {name=l135 lab=sn}
C {lab_pin.sym} 2800 1430 0 0 {name=l136 lab=cn3}
T {360f a side: 180f differential, weight 8} 2860 1390 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 1200 0 0 {name=N46 l=20n nfin=4 nf=96}
C {lab_pin.sym} 3420 1170 0 0 {name=l137 lab=cp3}
C {lab_pin.sym} 3380 1200 0 0 {name=l138 lab=eq3}
C {lab_pin.sym} 3420 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3420 1200 0 0 {name=l140 lab=vss}
T {384 fins: 14 ohm on, the cap is 55 ohm at 8 GHz} 3490 1190 0 0 0 0.2 0.2 {}
C {nfet.sym} 3400 1400 0 0 {name=N47 l=20n nfin=4 nf=96}
C {lab_pin.sym} 3420 1370 0 0 {name=l141 lab=cn3}
C {lab_pin.sym} 3380 1400 0 0 {name=l142 lab=eq3}
C {lab_pin.sym} 3420 1430 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3420 1400 0 0 {name=l144 lab=vss}
T {384 fins: 14 ohm on, the cap is 55 ohm at 8 GHz} 3490 1390 0 0 0 0.2 0.2 {}
