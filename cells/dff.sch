v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=d}
C {ipin.sym} -400 40 0 0 {name=p1 lab=clk}
C {opin.sym} -400 80 0 0 {name=p2 lab=q}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {pfet.sym} 0 0 0 0 {name=N1 l=20n nfin=2 nf=1}
T {2 fins: series pull-up of the input latch sets the setup time} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=stack1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {pfet.sym} 400 0 0 0 {name=N2 l=20n nfin=2 nf=1}
T {2 fins: as its series partner} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=first}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=stack1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {nfet.sym} 800 0 0 0 {name=N3 l=20n nfin=1 nf=1}
T {1 fin: single pull-down of the input latch, also sets the input load} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=first}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {pfet.sym} 1200 0 0 0 {name=N4 l=20n nfin=1 nf=1}
T {1 fin: precharges the second node within the low half period} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=second}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {nfet.sym} 0 250 0 0 {name=N5 l=20n nfin=3 nf=1}
T {3 fins: discharges the second node fast, so the output glitch stays short} 50 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=second}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=first}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=stack2}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vss}
C {nfet.sym} 400 250 0 0 {name=N6 l=20n nfin=3 nf=1}
T {3 fins: as its series partner} 450 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=stack2}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vss}
C {pfet.sym} 800 250 0 0 {name=N7 l=20n nfin=2 nf=1}
T {2 fins: pulls the third node up for clock-to-Q} 850 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=third}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=second}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=vdd}
C {nfet.sym} 1200 250 0 0 {name=N8 l=20n nfin=2 nf=1}
T {2 fins: series pull-down, clock side} 1250 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=third}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=stack3}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vss}
C {nfet.sym} 0 500 0 0 {name=N9 l=20n nfin=2 nf=1}
T {2 fins: series pull-down, data side} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=stack3}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=second}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vss}
C {nfet.sym} 400 500 0 0 {name=N10 l=20n nfin=1 nf=1}
T {1 fin: keeper for a low third node, gated through the data-side pull-down so it never fights} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=third}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=q}
C {lab_pin.sym} 420 530 0 0 {name=l39 lab=stack3}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vss}
C {pfet.sym} 800 500 0 0 {name=N11 l=20n nfin=1 nf=1}
T {1 fin: keeper for a high third node, with no DC path at the operating point} 850 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 470 0 0 {name=l41 lab=keep_stack}
C {lab_pin.sym} 780 500 0 0 {name=l42 lab=q}
C {lab_pin.sym} 820 530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l44 lab=vdd}
C {pfet.sym} 1200 500 0 0 {name=N12 l=20n nfin=1 nf=1}
T {1 fin: shuts the high keeper while the clock is high, so it never fights the pull-down} 1250 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 470 0 0 {name=l45 lab=third}
C {lab_pin.sym} 1180 500 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1220 530 0 0 {name=l47 lab=keep_stack}
C {lab_pin.sym} 1220 500 0 0 {name=l48 lab=vdd}
T {TSPC with a keeper on the third node. One clock phase, so there is no local inverted clock to skew against 15 ps edges.} -400 -120 0 0 0.2 0.2 {}
C {pfet.sym} 0 750 0 0 {name=N13 l=20n nfin=2 nf=1}
T {2 fins: drives two flip-flop inputs and the wire in a bank} 50 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 720 0 0 {name=l49 lab=q}
C {lab_pin.sym} -20 750 0 0 {name=l50 lab=third}
C {lab_pin.sym} 20 780 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l52 lab=vdd}
C {nfet.sym} 400 750 0 0 {name=N14 l=20n nfin=2 nf=1}
T {2 fins: drives two flip-flop inputs and the wire in a bank} 450 790 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 720 0 0 {name=l53 lab=q}
C {lab_pin.sym} 380 750 0 0 {name=l54 lab=third}
C {lab_pin.sym} 420 780 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l56 lab=vss}
