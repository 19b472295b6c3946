v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -300 60 0 0 {name=p1 lab=inn}
C {opin.sym} -300 120 0 0 {name=p2 lab=vcm}
C {iopin.sym} -300 180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p4 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value="\{50*rspread\}" m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vcm}
T {50 ohm: half of the 100 ohm differential match} 60 -10 0 0 0 0.2 0.2 {}
C {res.sym} 0 200 0 0 {name=R2 value="\{50*rspread\}" m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=vcm}
T {50 ohm: half of the 100 ohm differential match} 60 190 0 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=C1 value="\{150f*cspread\}" m=1}
C {lab_pin.sym} 0 370 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 0 430 0 0 {name=l6 lab=vss}
T {150 fF: pad and ESD of one side} 60 390 0 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=C2 value="\{150f*cspread\}" m=1}
C {lab_pin.sym} 0 570 0 0 {name=l7 lab=inn}
C {lab_pin.sym} 0 630 0 0 {name=l8 lab=vss}
T {150 fF: pad and ESD of one side} 60 590 0 0 0 0.2 0.2 {}
C {res.sym} 600 0 0 0 {name=R3 value="\{6.53k*rspread\}" m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=vcm}
T {6.53k over 23.3k: vcm at 0.72 vdd, 30 uA} 660 -10 0 0 0 0.2 0.2 {}
C {res.sym} 600 200 0 0 {name=R4 value="\{16.8k*rspread\}" m=1}
C {lab_pin.sym} 600 170 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 600 230 0 0 {name=l14 lab=vss}
T {16.8k: lower leg of the vcm divider} 660 190 0 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=C3 value="\{2p*cspread\}" m=1}
C {lab_pin.sym} 600 370 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 600 430 0 0 {name=l16 lab=vss}
T {2 pF: holds vcm against the pads' common-mode current} 660 390 0 0 0 0.2 0.2 {}
