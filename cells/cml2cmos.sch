v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p2 lab=inn}
C {opin.sym} -300 120 0 0 {name=p3 lab=outp}
C {opin.sym} -300 160 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
C {capa.sym} 360 100 0 0 {name=CACp value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 360 70 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 360 130 0 0 {name=l6 lab=xp}
T {20 fF: 200 MHz corner with the 40 k feedback, 25x the gate load} 390 140 0 0 0.15 0.15 {}
C {res.sym} 620 100 0 0 {name=RFBp value="\{40k*rspread\}" m=1}
C {lab_pin.sym} 620 70 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 620 130 0 0 {name=l8 lab=yp}
T {40 kohm: holds the input at the inverter trip point} 650 140 0 0 0.15 0.15 {}
C {nfet.sym} 880 100 0 0 {name=Ni1pn l=20n nfin=4 nf=1}
C {lab_pin.sym} 900 70 0 0 {name=l9 lab=yp}
C {lab_pin.sym} 860 100 0 0 {name=l10 lab=xp}
C {lab_pin.sym} 900 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 900 100 0 0 {name=l12 lab=vss}
T {4/4 fins: gain stage biased at its own trip point} 920 140 0 0 0.15 0.15 {}
C {pfet.sym} 1140 100 0 0 {name=Ni1pp l=20n nfin=4 nf=1}
C {lab_pin.sym} 1160 70 0 0 {name=l13 lab=yp}
C {lab_pin.sym} 1120 100 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 1160 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1160 100 0 0 {name=l16 lab=vdd}
T {4/4 fins: gain stage biased at its own trip point} 1180 140 0 0 0.15 0.15 {}
C {nfet.sym} 1400 100 0 0 {name=Ni2pn l=20n nfin=5 nf=1}
C {lab_pin.sym} 1420 70 0 0 {name=l17 lab=zp}
C {lab_pin.sym} 1380 100 0 0 {name=l18 lab=yp}
C {lab_pin.sym} 1420 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l20 lab=vss}
T {5/5 fins: same ratio, so the same trip point} 1440 140 0 0 0.15 0.15 {}
C {pfet.sym} 1660 100 0 0 {name=Ni2pp l=20n nfin=5 nf=1}
C {lab_pin.sym} 1680 70 0 0 {name=l21 lab=zp}
C {lab_pin.sym} 1640 100 0 0 {name=l22 lab=yp}
C {lab_pin.sym} 1680 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l24 lab=vdd}
T {5/5 fins: same ratio, so the same trip point} 1700 140 0 0 0.15 0.15 {}
C {capa.sym} 1920 100 0 0 {name=CACn value="\{20f*cspread\}" m=1}
C {lab_pin.sym} 1920 70 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 1920 130 0 0 {name=l26 lab=xn}
T {20 fF: 200 MHz corner with the 40 k feedback, 25x the gate load} 1950 140 0 0 0.15 0.15 {}
C {res.sym} 100 340 0 0 {name=RFBn value="\{40k*rspread\}" m=1}
C {lab_pin.sym} 100 310 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 100 370 0 0 {name=l28 lab=yn}
T {40 kohm: holds the input at the inverter trip point} 130 380 0 0 0.15 0.15 {}
C {nfet.sym} 360 340 0 0 {name=Ni1nn l=20n nfin=4 nf=1}
C {lab_pin.sym} 380 310 0 0 {name=l29 lab=yn}
C {lab_pin.sym} 340 340 0 0 {name=l30 lab=xn}
C {lab_pin.sym} 380 370 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 380 340 0 0 {name=l32 lab=vss}
T {4/4 fins: gain stage biased at its own trip point} 400 380 0 0 0.15 0.15 {}
C {pfet.sym} 620 340 0 0 {name=Ni1np l=20n nfin=4 nf=1}
C {lab_pin.sym} 640 310 0 0 {name=l33 lab=yn}
C {lab_pin.sym} 600 340 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 640 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 640 340 0 0 {name=l36 lab=vdd}
T {4/4 fins: gain stage biased at its own trip point} 660 380 0 0 0.15 0.15 {}
C {nfet.sym} 880 340 0 0 {name=Ni2nn l=20n nfin=5 nf=1}
C {lab_pin.sym} 900 310 0 0 {name=l37 lab=zn}
C {lab_pin.sym} 860 340 0 0 {name=l38 lab=yn}
C {lab_pin.sym} 900 370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 900 340 0 0 {name=l40 lab=vss}
T {5/5 fins: same ratio, so the same trip point} 920 380 0 0 0.15 0.15 {}
C {pfet.sym} 1140 340 0 0 {name=Ni2np l=20n nfin=5 nf=1}
C {lab_pin.sym} 1160 310 0 0 {name=l41 lab=zn}
C {lab_pin.sym} 1120 340 0 0 {name=l42 lab=yn}
C {lab_pin.sym} 1160 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1160 340 0 0 {name=l44 lab=vdd}
T {5/5 fins: same ratio, so the same trip point} 1180 380 0 0 0.15 0.15 {}
C {nfet.sym} 1400 340 0 0 {name=Ni3pn l=20n nfin=6 nf=1}
C {lab_pin.sym} 1420 310 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1380 340 0 0 {name=l46 lab=zp}
C {lab_pin.sym} 1420 370 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1420 340 0 0 {name=l48 lab=vss}
T {6/6 fins: drives clkbuf's 14 fins of gate} 1440 380 0 0 0.15 0.15 {}
C {pfet.sym} 1660 340 0 0 {name=Ni3pp l=20n nfin=6 nf=1}
C {lab_pin.sym} 1680 310 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 1640 340 0 0 {name=l50 lab=zp}
C {lab_pin.sym} 1680 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1680 340 0 0 {name=l52 lab=vdd}
T {6/6 fins: drives clkbuf's 14 fins of gate} 1700 380 0 0 0.15 0.15 {}
C {nfet.sym} 1920 340 0 0 {name=Ni3nn l=20n nfin=6 nf=1}
C {lab_pin.sym} 1940 310 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1900 340 0 0 {name=l54 lab=zn}
C {lab_pin.sym} 1940 370 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1940 340 0 0 {name=l56 lab=vss}
T {6/6 fins: drives clkbuf's 14 fins of gate} 1960 380 0 0 0.15 0.15 {}
C {pfet.sym} 100 580 0 0 {name=Ni3np l=20n nfin=6 nf=1}
C {lab_pin.sym} 120 550 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 80 580 0 0 {name=l58 lab=zn}
C {lab_pin.sym} 120 610 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 120 580 0 0 {name=l60 lab=vdd}
T {6/6 fins: drives clkbuf's 14 fins of gate} 140 620 0 0 0.15 0.15 {}
C {res.sym} 360 580 0 0 {name=RFB2p value="\{40k*rspread\}" m=1}
C {lab_pin.sym} 360 550 0 0 {name=l61 lab=zp}
C {lab_pin.sym} 360 610 0 0 {name=l62 lab=yp}
T {40 kohm: biases zp at its own trip point and cuts the stage's low-frequency gain, so a slow common-mode step can't hold the output} 390 620 0 0 0.15 0.15 {}
C {res.sym} 620 580 0 0 {name=RFB2n value="\{40k*rspread\}" m=1}
C {lab_pin.sym} 620 550 0 0 {name=l63 lab=zn}
C {lab_pin.sym} 620 610 0 0 {name=l64 lab=yn}
T {40 kohm: same for zn} 650 620 0 0 0.15 0.15 {}
