v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p1 lab=inn}
C {opin.sym} -300 120 0 0 {name=p2 lab=outp}
C {opin.sym} -300 180 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 240 0 0 {name=p6 lab=settle}
C {iopin.sym} -300 300 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p5 lab=vss}
C {capa.sym} 0 0 0 0 {name=C1 value="\{1.3p*cspread\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
T {1.3 pF: corner 0.61 MHz at tt, 0.84 MHz at ff_cold} 60 -10 0 0 0 0.2 0.2 {}
C {capa.sym} 0 200 0 0 {name=C2 value="\{1.3p*cspread\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=outn}
T {1.3 pF: corner 0.61 MHz at tt, 0.84 MHz at ff_cold} 60 190 0 0 0 0.2 0.2 {}
C {res.sym} 600 0 0 0 {name=R1 value="\{200k*rspread\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=bias}
T {200k: sets the high-pass corner with 1.3 pF} 660 -10 0 0 0 0.2 0.2 {}
C {res.sym} 600 200 0 0 {name=R2 value="\{200k*rspread\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 600 230 0 0 {name=l8 lab=bias}
T {200k: sets the high-pass corner with 1.3 pF} 660 190 0 0 0 0.2 0.2 {}
C {res.sym} 1200 0 0 0 {name=R3 value="\{35k*rspread\}" m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=bias}
T {35k over 140k: bias at 0.75 vdd, 5 uA} 1260 -10 0 0 0 0.2 0.2 {}
C {res.sym} 1200 200 0 0 {name=R4 value="\{105k*rspread\}" m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l11 lab=bias}
C {lab_pin.sym} 1200 230 0 0 {name=l12 lab=vss}
T {105k: lower leg, 26k source keeps settling short} 1260 190 0 0 0 0.2 0.2 {}
C {res.sym} 600 400 0 0 {name=R5 value="\{9k*rspread\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 600 430 0 0 {name=l29 lab=short_p}
T {9k: carries most of the 10k settle path, so the switch's own nonlinearity adds little offset in data} 660 390 0 0 0 0.2 0.2 {}
C {pfet.sym} 600 600 0 0 {name=N1 l=20n nfin=4 nf=2}
C {lab_pin.sym} 620 570 0 0 {name=l14 lab=short_p}
C {lab_pin.sym} 580 600 0 0 {name=l15 lab=settle_b}
C {lab_pin.sym} 620 630 0 0 {name=l16 lab=bias}
C {lab_pin.sym} 620 600 0 0 {name=l20 lab=vdd}
T {8 fins: 0.8 to 1.9k on, under a fifth of the path; 0.3 Gohm off at worst} 660 610 0 0 0 0.2 0.2 {}
C {res.sym} 600 800 0 0 {name=R6 value="\{9k*rspread\}" m=1}
C {lab_pin.sym} 600 770 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 600 830 0 0 {name=l30 lab=short_n}
T {9k: as R5} 660 790 0 0 0 0.2 0.2 {}
C {pfet.sym} 600 1000 0 0 {name=N2 l=20n nfin=4 nf=2}
C {lab_pin.sym} 620 970 0 0 {name=l18 lab=short_n}
C {lab_pin.sym} 580 1000 0 0 {name=l19 lab=settle_b}
C {lab_pin.sym} 620 1030 0 0 {name=l31 lab=bias}
C {lab_pin.sym} 620 1000 0 0 {name=l32 lab=vdd}
T {8 fins: as N1} 660 1010 0 0 0 0.2 0.2 {}
C {pfet.sym} 1200 400 0 0 {name=N3 l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 370 0 0 {name=l21 lab=settle_b}
C {lab_pin.sym} 1180 400 0 0 {name=l22 lab=settle}
C {lab_pin.sym} 1220 430 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l24 lab=vdd}
T {1 fin: static settle inverter} 1260 410 0 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=N4 l=20n nfin=1 nf=1}
C {lab_pin.sym} 1220 570 0 0 {name=l25 lab=settle_b}
C {lab_pin.sym} 1180 600 0 0 {name=l26 lab=settle}
C {lab_pin.sym} 1220 630 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l28 lab=vss}
T {1 fin: static settle inverter} 1260 610 0 0 0 0.2 0.2 {}
