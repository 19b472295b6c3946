v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=x}
C {ipin.sym} -300 80 0 0 {name=p2 lab=y}
C {ipin.sym} -300 120 0 0 {name=p3 lab=z}
C {ipin.sym} -300 160 0 0 {name=p4 lab=xb}
C {ipin.sym} -300 200 0 0 {name=p5 lab=yb}
C {ipin.sym} -300 240 0 0 {name=p6 lab=zb}
C {ipin.sym} -300 280 0 0 {name=p7 lab=bias}
C {iopin.sym} -300 320 0 0 {name=p8 lab=qtail}
C {iopin.sym} -300 360 0 0 {name=p9 lab=itail}
C {iopin.sym} -300 400 0 0 {name=p10 lab=vss}
C {nfet.sym} 100 100 0 0 {name=NT l=20n nfin=3 nf=5}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=s}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {5 x 3 fins: 15/4 of the reference, 37.5 uA at tt} 140 140 0 0 0.15 0.15 {}
C {nfet.sym} 500 100 0 0 {name=NQX l=20n nfin=3 nf=4}
C {lab_pin.sym} 520 70 0 0 {name=l5 lab=qtail}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=x}
C {lab_pin.sym} 520 130 0 0 {name=l7 lab=s}
C {lab_pin.sym} 520 100 0 0 {name=l8 lab=vss}
T {steers to the Q pair when x is high} 540 140 0 0 0.15 0.15 {}
C {nfet.sym} 900 100 0 0 {name=NQY l=20n nfin=3 nf=4}
C {lab_pin.sym} 920 70 0 0 {name=l9 lab=qtail}
C {lab_pin.sym} 880 100 0 0 {name=l10 lab=y}
C {lab_pin.sym} 920 130 0 0 {name=l11 lab=q_mid}
C {lab_pin.sym} 920 100 0 0 {name=l12 lab=vss}
T {or when y and z are both high} 940 140 0 0 0.15 0.15 {}
C {nfet.sym} 1300 100 0 0 {name=NQZ l=20n nfin=3 nf=4}
C {lab_pin.sym} 1320 70 0 0 {name=l13 lab=q_mid}
C {lab_pin.sym} 1280 100 0 0 {name=l14 lab=z}
C {lab_pin.sym} 1320 130 0 0 {name=l15 lab=s}
C {lab_pin.sym} 1320 100 0 0 {name=l16 lab=vss}
T {same size as NQX} 1340 140 0 0 0.15 0.15 {}
C {nfet.sym} 100 350 0 0 {name=NIX l=20n nfin=3 nf=4}
C {lab_pin.sym} 120 320 0 0 {name=l17 lab=i_mid}
C {lab_pin.sym} 80 350 0 0 {name=l18 lab=xb}
C {lab_pin.sym} 120 380 0 0 {name=l19 lab=s}
C {lab_pin.sym} 120 350 0 0 {name=l20 lab=vss}
T {complement network: xb and either yb or zb} 140 390 0 0 0.15 0.15 {}
C {nfet.sym} 500 350 0 0 {name=NIY l=20n nfin=3 nf=4}
C {lab_pin.sym} 520 320 0 0 {name=l21 lab=itail}
C {lab_pin.sym} 480 350 0 0 {name=l22 lab=yb}
C {lab_pin.sym} 520 380 0 0 {name=l23 lab=i_mid}
C {lab_pin.sym} 520 350 0 0 {name=l24 lab=vss}
T {same size as NQX} 540 390 0 0 0.15 0.15 {}
C {nfet.sym} 900 350 0 0 {name=NIZ l=20n nfin=3 nf=4}
C {lab_pin.sym} 920 320 0 0 {name=l25 lab=itail}
C {lab_pin.sym} 880 350 0 0 {name=l26 lab=zb}
C {lab_pin.sym} 920 380 0 0 {name=l27 lab=i_mid}
C {lab_pin.sym} 920 350 0 0 {name=l28 lab=vss}
T {same size as NQX} 940 390 0 0 0.15 0.15 {}
