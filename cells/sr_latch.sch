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
T {3 fins: raises q as soon as setn falls, against 0.5 fF of dff input} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=setn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N2 l=20n nfin=3 nf=1}
T {3 fins: lowers q from r, so a falling q no longer waits for qb and the losing side} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=q}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=r}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N3 l=20n nfin=3 nf=1}
T {3 fins: mirror image of N1} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=qb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=resetn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {nfet.sym} 1200 0 0 0 {name=N4 l=20n nfin=3 nf=1}
T {3 fins: mirror image of N2} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=s}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {pfet.sym} 0 250 0 0 {name=N5 l=20n nfin=2 nf=1}
T {2 fins: inverter of setn, strong pmos so s rises fast when setn falls} 50 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=s}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=setn}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vdd}
C {nfet.sym} 400 250 0 0 {name=N6 l=20n nfin=1 nf=1}
T {1 fin: inverter of setn, light on the StrongARM output} 450 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=s}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=setn}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vss}
C {pfet.sym} 800 250 0 0 {name=N7 l=20n nfin=2 nf=1}
T {2 fins: inverter of resetn, as N5} 850 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=r}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=resetn}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1200 250 0 0 {name=N8 l=20n nfin=1 nf=1}
T {1 fin: inverter of resetn, as N6} 1250 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=r}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=resetn}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 500 0 0 {name=N9 l=20n nfin=1 nf=1}
T {1 fin: keeper, holds q through the reset phase and yields to N2} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=q}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
C {nfet.sym} 400 500 0 0 {name=N10 l=20n nfin=1 nf=1}
T {1 fin: keeper, yields to N1} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=q}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 420 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 500 0 0 {name=N11 l=20n nfin=1 nf=1}
T {1 fin: keeper, mirror image of N9} 850 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 470 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 780 500 0 0 {name=l42 lab=q}
C {lab_pin.sym} 820 530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1200 500 0 0 {name=N12 l=20n nfin=1 nf=1}
T {1 fin: keeper, mirror image of N10} 1250 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 470 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1180 500 0 0 {name=l46 lab=q}
C {lab_pin.sym} 1220 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l48 lab=vss}
