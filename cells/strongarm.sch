v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=clk}
C {opin.sym} -400 120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 160 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {nfet.sym} 0 0 0 0 {name=N1 l=20n nfin=8 nf=2}
T {8 fins x 2: tail, folded so its drain junction on tail stays half that of one wide device} 50 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {nfet.sym} 400 0 0 0 {name=N2 l=20n nfin=3 nf=4}
T {3 fins x 4: input pair, four fingers on three narrow drains keep fn light for a short integration} 450 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=fn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {nfet.sym} 800 0 0 0 {name=N3 l=20n nfin=3 nf=4}
T {3 fins x 4: input pair, matches N2} 850 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=fp}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {nfet.sym} 1200 0 0 0 {name=N4 l=20n nfin=3 nf=2}
T {3 fins x 2: latch nmos, folded so the output junction stays small} 1250 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=fn}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {nfet.sym} 0 250 0 0 {name=N5 l=20n nfin=3 nf=2}
T {3 fins x 2: latch nmos, matches N4} 50 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 220 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 20 280 0 0 {name=l19 lab=fp}
C {lab_pin.sym} 20 250 0 0 {name=l20 lab=vss}
C {pfet.sym} 400 250 0 0 {name=N6 l=20n nfin=2 nf=1}
T {2 fins: latch pmos, pulls the losing side back to vdd with little output load} 450 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 220 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 420 280 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vdd}
C {pfet.sym} 800 250 0 0 {name=N7 l=20n nfin=2 nf=1}
T {2 fins: latch pmos, matches N6} 850 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 220 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 780 250 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 820 280 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 820 250 0 0 {name=l28 lab=vdd}
C {pfet.sym} 1200 250 0 0 {name=N8 l=20n nfin=3 nf=1}
T {3 fins: resets outn well inside the 62.5 ps low phase at ss_hot} 1250 290 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 220 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1220 280 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vdd}
C {pfet.sym} 0 500 0 0 {name=N9 l=20n nfin=3 nf=1}
T {3 fins: output reset, matches N8} 50 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=vdd}
C {pfet.sym} 400 500 0 0 {name=N10 l=20n nfin=1 nf=1}
T {1 fin: clears fn so no decision carries over} 450 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 470 0 0 {name=l37 lab=fn}
C {lab_pin.sym} 380 500 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 420 530 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l40 lab=vdd}
C {pfet.sym} 800 500 0 0 {name=N11 l=20n nfin=1 nf=1}
T {1 fin: clears fp, matches N10} 850 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 470 0 0 {name=l41 lab=fp}
C {lab_pin.sym} 780 500 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 820 530 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 820 500 0 0 {name=l44 lab=vdd}
C {pfet.sym} 1200 500 0 0 {name=N12 l=20n nfin=1 nf=1}
T {1 fin: shorts the outputs in reset, so the last decision leaves no difference on them at the clock edge} 1250 540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 470 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1180 500 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 1220 530 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1220 500 0 0 {name=l48 lab=vdd}
