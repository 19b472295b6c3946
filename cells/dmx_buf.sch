v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=in}
C {opin.sym} -400 40 0 0 {name=p1 lab=out}
C {opin.sym} -400 80 0 0 {name=p2 lab=outb}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=2 nf=1}
T {2 fins: fanout 3 into the output stage} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=outb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N2 l=20n nfin=2 nf=1}
T {2 fins: fanout 3 into the output stage} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=outb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N3 l=20n nfin=2 nf=3}
T {3 x 2 fins: four flip-flop clocks of 9 fins each, fanout 6} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=outb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N4 l=20n nfin=2 nf=3}
T {3 x 2 fins: as the pmos, equal rise and fall} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
