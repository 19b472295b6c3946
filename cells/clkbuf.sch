v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in}
C {ipin.sym} -300 80 0 0 {name=p2 lab=inb}
C {ipin.sym} -300 120 0 0 {name=p3 lab=pd}
C {opin.sym} -300 160 0 0 {name=p4 lab=clk0}
C {opin.sym} -300 200 0 0 {name=p5 lab=clk180}
C {opin.sym} -300 240 0 0 {name=p6 lab=dclk0}
C {opin.sym} -300 280 0 0 {name=p7 lab=dclk180}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vss}
C {nfet.sym} 100 100 0 0 {name=Ntg0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 70 0 0 {name=l1 lab=m0}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=inb}
C {lab_pin.sym} 120 130 0 0 {name=l3 lab=pd_held0}
C {lab_pin.sym} 120 100 0 0 {name=l4 lab=vss}
T {1 fin: slave input, open while the clock is low} 140 140 0 0 0.15 0.15 {}
C {pfet.sym} 360 100 0 0 {name=Ntg0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 380 70 0 0 {name=l5 lab=m0}
C {lab_pin.sym} 340 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 380 130 0 0 {name=l7 lab=pd_held0}
C {lab_pin.sym} 380 100 0 0 {name=l8 lab=vdd}
T {1 fin: pmos half of the latch input} 400 140 0 0 0.15 0.15 {}
C {nfet.sym} 620 100 0 0 {name=Nli0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 640 70 0 0 {name=l9 lab=en0}
C {lab_pin.sym} 600 100 0 0 {name=l10 lab=m0}
C {lab_pin.sym} 640 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l12 lab=vss}
T {1/1 fins: latch output, one gate from pd to keep the setup short} 660 140 0 0 0.15 0.15 {}
C {pfet.sym} 880 100 0 0 {name=Nli0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=en0}
C {lab_pin.sym} 860 100 0 0 {name=l14 lab=m0}
C {lab_pin.sym} 900 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 900 100 0 0 {name=l16 lab=vdd}
T {1/1 fins: latch output, one gate from pd to keep the setup short} 920 140 0 0 0.15 0.15 {}
C {nfet.sym} 1140 100 0 0 {name=Nlf0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1160 70 0 0 {name=l17 lab=k0}
C {lab_pin.sym} 1120 100 0 0 {name=l18 lab=en0}
C {lab_pin.sym} 1160 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1160 100 0 0 {name=l20 lab=vss}
T {1/1 fins: latch keeper} 1180 140 0 0 0.15 0.15 {}
C {pfet.sym} 1400 100 0 0 {name=Nlf0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 70 0 0 {name=l21 lab=k0}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=en0}
C {lab_pin.sym} 1420 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 100 0 0 {name=l24 lab=vdd}
T {1/1 fins: latch keeper} 1440 140 0 0 0.15 0.15 {}
C {nfet.sym} 1660 100 0 0 {name=Nfb0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1680 70 0 0 {name=l25 lab=m0}
C {lab_pin.sym} 1640 100 0 0 {name=l26 lab=in}
C {lab_pin.sym} 1680 130 0 0 {name=l27 lab=k0}
C {lab_pin.sym} 1680 100 0 0 {name=l28 lab=vss}
T {1 fin: latch feedback, closed while the clock is high} 1700 140 0 0 0.15 0.15 {}
C {pfet.sym} 1920 100 0 0 {name=Nfb0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1940 70 0 0 {name=l29 lab=m0}
C {lab_pin.sym} 1900 100 0 0 {name=l30 lab=inb}
C {lab_pin.sym} 1940 130 0 0 {name=l31 lab=k0}
C {lab_pin.sym} 1940 100 0 0 {name=l32 lab=vdd}
T {1 fin: pmos half of the feedback} 1960 140 0 0 0.15 0.15 {}
C {nfet.sym} 100 340 0 0 {name=Ng0na l=20n nfin=3 nf=1}
C {lab_pin.sym} 120 310 0 0 {name=l33 lab=gate0}
C {lab_pin.sym} 80 340 0 0 {name=l34 lab=in}
C {lab_pin.sym} 120 370 0 0 {name=l35 lab=g0_x}
C {lab_pin.sym} 120 340 0 0 {name=l36 lab=vss}
T {3 series / 2 fins: equal rise and fall} 140 380 0 0 0.15 0.15 {}
C {nfet.sym} 360 340 0 0 {name=Ng0nb l=20n nfin=3 nf=1}
C {lab_pin.sym} 380 310 0 0 {name=l37 lab=g0_x}
C {lab_pin.sym} 340 340 0 0 {name=l38 lab=en0}
C {lab_pin.sym} 380 370 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 380 340 0 0 {name=l40 lab=vss}
T {3 series / 2 fins: equal rise and fall} 400 380 0 0 0.15 0.15 {}
C {pfet.sym} 620 340 0 0 {name=Ng0pa l=20n nfin=2 nf=1}
C {lab_pin.sym} 640 310 0 0 {name=l41 lab=gate0}
C {lab_pin.sym} 600 340 0 0 {name=l42 lab=in}
C {lab_pin.sym} 640 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 640 340 0 0 {name=l44 lab=vdd}
T {3 series / 2 fins: equal rise and fall} 660 380 0 0 0.15 0.15 {}
C {pfet.sym} 880 340 0 0 {name=Ng0pb l=20n nfin=2 nf=1}
C {lab_pin.sym} 900 310 0 0 {name=l45 lab=gate0}
C {lab_pin.sym} 860 340 0 0 {name=l46 lab=en0}
C {lab_pin.sym} 900 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 900 340 0 0 {name=l48 lab=vdd}
T {3 series / 2 fins: equal rise and fall} 920 380 0 0 0.15 0.15 {}
C {nfet.sym} 1140 340 0 0 {name=Nd0n l=20n nfin=5 nf=1}
C {lab_pin.sym} 1160 310 0 0 {name=l49 lab=clk0}
C {lab_pin.sym} 1120 340 0 0 {name=l50 lab=gate0}
C {lab_pin.sym} 1160 370 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1160 340 0 0 {name=l52 lab=vss}
T {5/5 fins: sharp edges into the StrongARM's 24 fins of clock gate} 1180 380 0 0 0.15 0.15 {}
C {pfet.sym} 1400 340 0 0 {name=Nd0p l=20n nfin=5 nf=1}
C {lab_pin.sym} 1420 310 0 0 {name=l53 lab=clk0}
C {lab_pin.sym} 1380 340 0 0 {name=l54 lab=gate0}
C {lab_pin.sym} 1420 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 340 0 0 {name=l56 lab=vdd}
T {5/5 fins: sharp edges into the StrongARM's 24 fins of clock gate} 1440 380 0 0 0.15 0.15 {}
C {nfet.sym} 1660 340 0 0 {name=Ntg180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1680 310 0 0 {name=l57 lab=m180}
C {lab_pin.sym} 1640 340 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1680 370 0 0 {name=l59 lab=pd_held180}
C {lab_pin.sym} 1680 340 0 0 {name=l60 lab=vss}
T {1 fin: slave input, open while the clock is low} 1700 380 0 0 0.15 0.15 {}
C {pfet.sym} 1920 340 0 0 {name=Ntg180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1940 310 0 0 {name=l61 lab=m180}
C {lab_pin.sym} 1900 340 0 0 {name=l62 lab=inb}
C {lab_pin.sym} 1940 370 0 0 {name=l63 lab=pd_held180}
C {lab_pin.sym} 1940 340 0 0 {name=l64 lab=vdd}
T {1 fin: pmos half of the latch input} 1960 380 0 0 0.15 0.15 {}
C {nfet.sym} 100 580 0 0 {name=Nli180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 550 0 0 {name=l65 lab=en180}
C {lab_pin.sym} 80 580 0 0 {name=l66 lab=m180}
C {lab_pin.sym} 120 610 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 120 580 0 0 {name=l68 lab=vss}
T {1/1 fins: latch output, one gate from pd to keep the setup short} 140 620 0 0 0.15 0.15 {}
C {pfet.sym} 360 580 0 0 {name=Nli180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 380 550 0 0 {name=l69 lab=en180}
C {lab_pin.sym} 340 580 0 0 {name=l70 lab=m180}
C {lab_pin.sym} 380 610 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 380 580 0 0 {name=l72 lab=vdd}
T {1/1 fins: latch output, one gate from pd to keep the setup short} 400 620 0 0 0.15 0.15 {}
C {nfet.sym} 620 580 0 0 {name=Nlf180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 640 550 0 0 {name=l73 lab=k180}
C {lab_pin.sym} 600 580 0 0 {name=l74 lab=en180}
C {lab_pin.sym} 640 610 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 640 580 0 0 {name=l76 lab=vss}
T {1/1 fins: latch keeper} 660 620 0 0 0.15 0.15 {}
C {pfet.sym} 880 580 0 0 {name=Nlf180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 900 550 0 0 {name=l77 lab=k180}
C {lab_pin.sym} 860 580 0 0 {name=l78 lab=en180}
C {lab_pin.sym} 900 610 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 900 580 0 0 {name=l80 lab=vdd}
T {1/1 fins: latch keeper} 920 620 0 0 0.15 0.15 {}
C {nfet.sym} 1140 580 0 0 {name=Nfb180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1160 550 0 0 {name=l81 lab=m180}
C {lab_pin.sym} 1120 580 0 0 {name=l82 lab=inb}
C {lab_pin.sym} 1160 610 0 0 {name=l83 lab=k180}
C {lab_pin.sym} 1160 580 0 0 {name=l84 lab=vss}
T {1 fin: latch feedback, closed while the clock is high} 1180 620 0 0 0.15 0.15 {}
C {pfet.sym} 1400 580 0 0 {name=Nfb180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 550 0 0 {name=l85 lab=m180}
C {lab_pin.sym} 1380 580 0 0 {name=l86 lab=in}
C {lab_pin.sym} 1420 610 0 0 {name=l87 lab=k180}
C {lab_pin.sym} 1420 580 0 0 {name=l88 lab=vdd}
T {1 fin: pmos half of the feedback} 1440 620 0 0 0.15 0.15 {}
C {nfet.sym} 1660 580 0 0 {name=Ng180na l=20n nfin=3 nf=1}
C {lab_pin.sym} 1680 550 0 0 {name=l89 lab=gate180}
C {lab_pin.sym} 1640 580 0 0 {name=l90 lab=inb}
C {lab_pin.sym} 1680 610 0 0 {name=l91 lab=g180_x}
C {lab_pin.sym} 1680 580 0 0 {name=l92 lab=vss}
T {3 series / 2 fins: equal rise and fall} 1700 620 0 0 0.15 0.15 {}
C {nfet.sym} 1920 580 0 0 {name=Ng180nb l=20n nfin=3 nf=1}
C {lab_pin.sym} 1940 550 0 0 {name=l93 lab=g180_x}
C {lab_pin.sym} 1900 580 0 0 {name=l94 lab=en180}
C {lab_pin.sym} 1940 610 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1940 580 0 0 {name=l96 lab=vss}
T {3 series / 2 fins: equal rise and fall} 1960 620 0 0 0.15 0.15 {}
C {pfet.sym} 100 820 0 0 {name=Ng180pa l=20n nfin=2 nf=1}
C {lab_pin.sym} 120 790 0 0 {name=l97 lab=gate180}
C {lab_pin.sym} 80 820 0 0 {name=l98 lab=inb}
C {lab_pin.sym} 120 850 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 120 820 0 0 {name=l100 lab=vdd}
T {3 series / 2 fins: equal rise and fall} 140 860 0 0 0.15 0.15 {}
C {pfet.sym} 360 820 0 0 {name=Ng180pb l=20n nfin=2 nf=1}
C {lab_pin.sym} 380 790 0 0 {name=l101 lab=gate180}
C {lab_pin.sym} 340 820 0 0 {name=l102 lab=en180}
C {lab_pin.sym} 380 850 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 380 820 0 0 {name=l104 lab=vdd}
T {3 series / 2 fins: equal rise and fall} 400 860 0 0 0.15 0.15 {}
C {nfet.sym} 620 820 0 0 {name=Nd180n l=20n nfin=5 nf=1}
C {lab_pin.sym} 640 790 0 0 {name=l105 lab=clk180}
C {lab_pin.sym} 600 820 0 0 {name=l106 lab=gate180}
C {lab_pin.sym} 640 850 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 640 820 0 0 {name=l108 lab=vss}
T {5/5 fins: sharp edges into the StrongARM's 24 fins of clock gate} 660 860 0 0 0.15 0.15 {}
C {pfet.sym} 880 820 0 0 {name=Nd180p l=20n nfin=5 nf=1}
C {lab_pin.sym} 900 790 0 0 {name=l109 lab=clk180}
C {lab_pin.sym} 860 820 0 0 {name=l110 lab=gate180}
C {lab_pin.sym} 900 850 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 900 820 0 0 {name=l112 lab=vdd}
T {5/5 fins: sharp edges into the StrongARM's 24 fins of clock gate} 920 860 0 0 0.15 0.15 {}
C {nfet.sym} 1140 820 0 0 {name=Nh0na l=20n nfin=3 nf=1}
C {lab_pin.sym} 1160 790 0 0 {name=l113 lab=free0}
C {lab_pin.sym} 1120 820 0 0 {name=l114 lab=in}
C {lab_pin.sym} 1160 850 0 0 {name=l115 lab=h0_x}
C {lab_pin.sym} 1160 820 0 0 {name=l116 lab=vss}
T {3 series / 2 fins: matches the gated path} 1180 860 0 0 0.15 0.15 {}
C {nfet.sym} 1400 820 0 0 {name=Nh0nb l=20n nfin=3 nf=1}
C {lab_pin.sym} 1420 790 0 0 {name=l117 lab=h0_x}
C {lab_pin.sym} 1380 820 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1420 850 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1420 820 0 0 {name=l120 lab=vss}
T {3 series / 2 fins: matches the gated path} 1440 860 0 0 0.15 0.15 {}
C {pfet.sym} 1660 820 0 0 {name=Nh0pa l=20n nfin=2 nf=1}
C {lab_pin.sym} 1680 790 0 0 {name=l121 lab=free0}
C {lab_pin.sym} 1640 820 0 0 {name=l122 lab=in}
C {lab_pin.sym} 1680 850 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1680 820 0 0 {name=l124 lab=vdd}
T {3 series / 2 fins: matches the gated path} 1700 860 0 0 0.15 0.15 {}
C {pfet.sym} 1920 820 0 0 {name=Nh0pb l=20n nfin=2 nf=1}
C {lab_pin.sym} 1940 790 0 0 {name=l125 lab=free0}
C {lab_pin.sym} 1900 820 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1940 850 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1940 820 0 0 {name=l128 lab=vdd}
T {3 series / 2 fins: matches the gated path} 1960 860 0 0 0.15 0.15 {}
C {nfet.sym} 100 1060 0 0 {name=Ne0n l=20n nfin=5 nf=1}
C {lab_pin.sym} 120 1030 0 0 {name=l129 lab=dclk0}
C {lab_pin.sym} 80 1060 0 0 {name=l130 lab=free0}
C {lab_pin.sym} 120 1090 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 120 1060 0 0 {name=l132 lab=vss}
T {5/5 fins: 15 ps edges into 4 fF} 140 1100 0 0 0.15 0.15 {}
C {pfet.sym} 360 1060 0 0 {name=Ne0p l=20n nfin=5 nf=1}
C {lab_pin.sym} 380 1030 0 0 {name=l133 lab=dclk0}
C {lab_pin.sym} 340 1060 0 0 {name=l134 lab=free0}
C {lab_pin.sym} 380 1090 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 380 1060 0 0 {name=l136 lab=vdd}
T {5/5 fins: 15 ps edges into 4 fF} 400 1100 0 0 0.15 0.15 {}
C {nfet.sym} 620 1060 0 0 {name=Nh180na l=20n nfin=3 nf=1}
C {lab_pin.sym} 640 1030 0 0 {name=l137 lab=free180}
C {lab_pin.sym} 600 1060 0 0 {name=l138 lab=inb}
C {lab_pin.sym} 640 1090 0 0 {name=l139 lab=h180_x}
C {lab_pin.sym} 640 1060 0 0 {name=l140 lab=vss}
T {3 series / 2 fins: matches the gated path} 660 1100 0 0 0.15 0.15 {}
C {nfet.sym} 880 1060 0 0 {name=Nh180nb l=20n nfin=3 nf=1}
C {lab_pin.sym} 900 1030 0 0 {name=l141 lab=h180_x}
C {lab_pin.sym} 860 1060 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 900 1090 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 900 1060 0 0 {name=l144 lab=vss}
T {3 series / 2 fins: matches the gated path} 920 1100 0 0 0.15 0.15 {}
C {pfet.sym} 1140 1060 0 0 {name=Nh180pa l=20n nfin=2 nf=1}
C {lab_pin.sym} 1160 1030 0 0 {name=l145 lab=free180}
C {lab_pin.sym} 1120 1060 0 0 {name=l146 lab=inb}
C {lab_pin.sym} 1160 1090 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1160 1060 0 0 {name=l148 lab=vdd}
T {3 series / 2 fins: matches the gated path} 1180 1100 0 0 0.15 0.15 {}
C {pfet.sym} 1400 1060 0 0 {name=Nh180pb l=20n nfin=2 nf=1}
C {lab_pin.sym} 1420 1030 0 0 {name=l149 lab=free180}
C {lab_pin.sym} 1380 1060 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 1420 1090 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 1420 1060 0 0 {name=l152 lab=vdd}
T {3 series / 2 fins: matches the gated path} 1440 1100 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1060 0 0 {name=Ne180n l=20n nfin=5 nf=1}
C {lab_pin.sym} 1680 1030 0 0 {name=l153 lab=dclk180}
C {lab_pin.sym} 1640 1060 0 0 {name=l154 lab=free180}
C {lab_pin.sym} 1680 1090 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1680 1060 0 0 {name=l156 lab=vss}
T {5/5 fins: 15 ps edges into 4 fF} 1700 1100 0 0 0.15 0.15 {}
C {pfet.sym} 1920 1060 0 0 {name=Ne180p l=20n nfin=5 nf=1}
C {lab_pin.sym} 1940 1030 0 0 {name=l157 lab=dclk180}
C {lab_pin.sym} 1900 1060 0 0 {name=l158 lab=free180}
C {lab_pin.sym} 1940 1090 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1940 1060 0 0 {name=l160 lab=vdd}
T {5/5 fins: 15 ps edges into 4 fF} 1960 1100 0 0 0.15 0.15 {}
C {nfet.sym} 100 1300 0 0 {name=Nmi0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 1270 0 0 {name=l170 lab=pd_master0}
C {lab_pin.sym} 80 1300 0 0 {name=l171 lab=in}
C {lab_pin.sym} 120 1330 0 0 {name=l172 lab=pd}
C {lab_pin.sym} 120 1300 0 0 {name=l173 lab=vss}
T {1 fin: master input, open while the clock is high} 140 1340 0 0 0.15 0.15 {}
C {pfet.sym} 360 1300 0 0 {name=Nmi0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 380 1270 0 0 {name=l174 lab=pd_master0}
C {lab_pin.sym} 340 1300 0 0 {name=l175 lab=inb}
C {lab_pin.sym} 380 1330 0 0 {name=l176 lab=pd}
C {lab_pin.sym} 380 1300 0 0 {name=l177 lab=vdd}
T {1 fin: pmos half of the master input} 400 1340 0 0 0.15 0.15 {}
C {nfet.sym} 620 1300 0 0 {name=Nmo0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 640 1270 0 0 {name=l178 lab=pd_master0_b}
C {lab_pin.sym} 600 1300 0 0 {name=l179 lab=pd_master0}
C {lab_pin.sym} 640 1330 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 640 1300 0 0 {name=l181 lab=vss}
T {1/1 fins: master output} 660 1340 0 0 0.15 0.15 {}
C {pfet.sym} 880 1300 0 0 {name=Nmo0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 900 1270 0 0 {name=l182 lab=pd_master0_b}
C {lab_pin.sym} 860 1300 0 0 {name=l183 lab=pd_master0}
C {lab_pin.sym} 900 1330 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 900 1300 0 0 {name=l185 lab=vdd}
T {1/1 fins: master output} 920 1340 0 0 0.15 0.15 {}
C {nfet.sym} 1140 1300 0 0 {name=Nmk0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1160 1270 0 0 {name=l186 lab=pd_held0}
C {lab_pin.sym} 1120 1300 0 0 {name=l187 lab=pd_master0_b}
C {lab_pin.sym} 1160 1330 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 1160 1300 0 0 {name=l189 lab=vss}
T {1/1 fins: master keeper, drives the slave} 1180 1340 0 0 0.15 0.15 {}
C {pfet.sym} 1400 1300 0 0 {name=Nmk0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 1270 0 0 {name=l190 lab=pd_held0}
C {lab_pin.sym} 1380 1300 0 0 {name=l191 lab=pd_master0_b}
C {lab_pin.sym} 1420 1330 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1420 1300 0 0 {name=l193 lab=vdd}
T {1/1 fins: master keeper, drives the slave} 1440 1340 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1300 0 0 {name=Nmf0n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l194 lab=pd_master0}
C {lab_pin.sym} 1640 1300 0 0 {name=l195 lab=inb}
C {lab_pin.sym} 1680 1330 0 0 {name=l196 lab=pd_held0}
C {lab_pin.sym} 1680 1300 0 0 {name=l197 lab=vss}
T {1 fin: master feedback, closed while the clock is low} 1700 1340 0 0 0.15 0.15 {}
C {pfet.sym} 1920 1300 0 0 {name=Nmf0p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1940 1270 0 0 {name=l198 lab=pd_master0}
C {lab_pin.sym} 1900 1300 0 0 {name=l199 lab=in}
C {lab_pin.sym} 1940 1330 0 0 {name=l200 lab=pd_held0}
C {lab_pin.sym} 1940 1300 0 0 {name=l201 lab=vdd}
T {1 fin: pmos half of the master feedback} 1960 1340 0 0 0.15 0.15 {}
C {nfet.sym} 100 1540 0 0 {name=Nmi180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 120 1510 0 0 {name=l202 lab=pd_master180}
C {lab_pin.sym} 80 1540 0 0 {name=l203 lab=inb}
C {lab_pin.sym} 120 1570 0 0 {name=l204 lab=pd}
C {lab_pin.sym} 120 1540 0 0 {name=l205 lab=vss}
T {1 fin: master input, open while the clock is high} 140 1580 0 0 0.15 0.15 {}
C {pfet.sym} 360 1540 0 0 {name=Nmi180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 380 1510 0 0 {name=l206 lab=pd_master180}
C {lab_pin.sym} 340 1540 0 0 {name=l207 lab=in}
C {lab_pin.sym} 380 1570 0 0 {name=l208 lab=pd}
C {lab_pin.sym} 380 1540 0 0 {name=l209 lab=vdd}
T {1 fin: pmos half of the master input} 400 1580 0 0 0.15 0.15 {}
C {nfet.sym} 620 1540 0 0 {name=Nmo180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 640 1510 0 0 {name=l210 lab=pd_master180_b}
C {lab_pin.sym} 600 1540 0 0 {name=l211 lab=pd_master180}
C {lab_pin.sym} 640 1570 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 640 1540 0 0 {name=l213 lab=vss}
T {1/1 fins: master output} 660 1580 0 0 0.15 0.15 {}
C {pfet.sym} 880 1540 0 0 {name=Nmo180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 900 1510 0 0 {name=l214 lab=pd_master180_b}
C {lab_pin.sym} 860 1540 0 0 {name=l215 lab=pd_master180}
C {lab_pin.sym} 900 1570 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 900 1540 0 0 {name=l217 lab=vdd}
T {1/1 fins: master output} 920 1580 0 0 0.15 0.15 {}
C {nfet.sym} 1140 1540 0 0 {name=Nmk180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1160 1510 0 0 {name=l218 lab=pd_held180}
C {lab_pin.sym} 1120 1540 0 0 {name=l219 lab=pd_master180_b}
C {lab_pin.sym} 1160 1570 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 1160 1540 0 0 {name=l221 lab=vss}
T {1/1 fins: master keeper, drives the slave} 1180 1580 0 0 0.15 0.15 {}
C {pfet.sym} 1400 1540 0 0 {name=Nmk180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1420 1510 0 0 {name=l222 lab=pd_held180}
C {lab_pin.sym} 1380 1540 0 0 {name=l223 lab=pd_master180_b}
C {lab_pin.sym} 1420 1570 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1420 1540 0 0 {name=l225 lab=vdd}
T {1/1 fins: master keeper, drives the slave} 1440 1580 0 0 0.15 0.15 {}
C {nfet.sym} 1660 1540 0 0 {name=Nmf180n l=20n nfin=1 nf=1}
C {lab_pin.sym} 1680 1510 0 0 {name=l226 lab=pd_master180}
C {lab_pin.sym} 1640 1540 0 0 {name=l227 lab=in}
C {lab_pin.sym} 1680 1570 0 0 {name=l228 lab=pd_held180}
C {lab_pin.sym} 1680 1540 0 0 {name=l229 lab=vss}
T {1 fin: master feedback, closed while the clock is low} 1700 1580 0 0 0.15 0.15 {}
C {pfet.sym} 1920 1540 0 0 {name=Nmf180p l=20n nfin=1 nf=1}
C {lab_pin.sym} 1940 1510 0 0 {name=l230 lab=pd_master180}
C {lab_pin.sym} 1900 1540 0 0 {name=l231 lab=inb}
C {lab_pin.sym} 1940 1570 0 0 {name=l232 lab=pd_held180}
C {lab_pin.sym} 1940 1540 0 0 {name=l233 lab=vdd}
T {1 fin: pmos half of the master feedback} 1960 1580 0 0 0.15 0.15 {}
