v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=setn}
C {ipin.sym} -400 40 0 0 {name=p1 lab=resetn}
C {opin.sym} -400 80 0 0 {name=p2 lab=q}
C {opin.sym} -400 120 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=3 nf=1}
T {3 fins: drives q with 0.5 fF of dff input} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=setn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=N2 l=20n nfin=2 nf=1}
T {2 fins: holds q while setn is high, light on q so it falls sooner} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=q}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N3 l=20n nfin=3 nf=1}
T {3 fins: series pair, equal to the pmos} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=q}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=qb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=sq}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N4 l=20n nfin=3 nf=1}
T {3 fins: series pair, setn at the bottom} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=sq}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=setn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 0 250 0 0 {name=N5 l=20n nfin=3 nf=1}
T {3 fins: mirror image of N1} 50 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=qb}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=resetn}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vdd}
C {pfet.sym} 400 250 0 0 {name=N6 l=20n nfin=2 nf=1}
T {2 fins: mirror image of N2} 450 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=qb}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=q}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vdd}
C {nfet.sym} 800 250 0 0 {name=N7 l=20n nfin=3 nf=1}
T {3 fins: mirror image of N3} 850 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=q}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=sqb}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=vss}
C {nfet.sym} 1200 250 0 0 {name=N8 l=20n nfin=3 nf=1}
T {3 fins: mirror image of N4} 1250 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=sqb}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=resetn}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vss}
