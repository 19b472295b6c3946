v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=in}
C {ipin.sym} -400 40 0 0 {name=p1 lab=en_a}
C {ipin.sym} -400 80 0 0 {name=p2 lab=en_b}
C {opin.sym} -400 120 0 0 {name=p3 lab=out}
C {opin.sym} -400 160 0 0 {name=p4 lab=in_b}
C {opin.sym} -400 200 0 0 {name=p5 lab=en_a_b}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
T {Gated clock buffer. out rises when in falls while en_a and en_b are low, so the enables may change only while in is high. en_a_b is the complement of en_a for the enable chain.} -400 -120 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=4 nf=1}
T {4 fins: its rising edge clocks the other bank's enable flop, and its delay comes off that bank's gate setup} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {nfet.sym} 400 0 0 0 {name=N2 l=20n nfin=2 nf=1}
T {2 fins: the falling edge of in_b clocks nothing} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {pfet.sym} 800 0 0 0 {name=N3 l=20n nfin=3 nf=1}
T {3 fins: one of three in series, so the gated edge rises about as fast as through one fin} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=stack1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {pfet.sym} 1200 0 0 0 {name=N4 l=20n nfin=3 nf=1}
T {3 fins: as its series partners} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=stack2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=en_a}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=stack1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {pfet.sym} 0 250 0 0 {name=N5 l=20n nfin=3 nf=1}
T {3 fins: clock input next to the output, so the stack above it is charged before the edge} 50 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=gated}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=in}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=stack2}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vdd}
C {nfet.sym} 400 250 0 0 {name=N6 l=20n nfin=1 nf=1}
T {1 fin: ends the pulse, which only has to fall within the high half period} 450 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=gated}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=in}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vss}
C {nfet.sym} 800 250 0 0 {name=N7 l=20n nfin=1 nf=1}
T {1 fin: holds the gated node low while en_a is high} 850 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=gated}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=en_a}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=vss}
C {nfet.sym} 1200 250 0 0 {name=N8 l=20n nfin=1 nf=1}
T {1 fin: holds the gated node low while en_b is high} 1250 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=gated}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vss}
C {pfet.sym} 0 500 0 0 {name=N9 l=20n nfin=2 nf=1}
T {2 fins: fanout 3 into the output stage} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=gated_b}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=gated}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
C {nfet.sym} 400 500 0 0 {name=N10 l=20n nfin=2 nf=1}
T {2 fins: fanout 3 into the output stage} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=gated_b}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=gated}
C {lab_pin.sym} 420 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 500 0 0 {name=N11 l=20n nfin=2 nf=3}
T {3 x 2 fins: four flip-flop clocks of 9 fins each, fanout 6} 850 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 470 0 0 {name=l41 lab=out}
C {lab_pin.sym} 780 500 0 0 {name=l42 lab=gated_b}
C {lab_pin.sym} 820 530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l44 lab=vdd}
C {nfet.sym} 1200 500 0 0 {name=N12 l=20n nfin=2 nf=3}
T {3 x 2 fins: as the pmos, equal rise and fall} 1250 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 470 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1180 500 0 0 {name=l46 lab=gated_b}
C {lab_pin.sym} 1220 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l48 lab=vss}
C {pfet.sym} 0 750 0 0 {name=N13 l=20n nfin=1 nf=1}
T {1 fin: drives one flip-flop input, and loads en_a as little as it can} 50 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 720 0 0 {name=l49 lab=en_a_b}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=en_a}
C {lab_pin.sym} 20 780 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l52 lab=vdd}
C {nfet.sym} 400 750 0 0 {name=N14 l=20n nfin=1 nf=1}
T {1 fin: as the pmos} 450 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 720 0 0 {name=l53 lab=en_a_b}
C {lab_pin.sym} 380 750 0 0 {name=l54 lab=en_a}
C {lab_pin.sym} 420 780 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l56 lab=vss}
