v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 0 60 0 {}
L 4 -60 -100 -60 0 {}
L 4 60 -100 60 0 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=d dir=in}
L 4 -60 -80 -80 -80 {}
T {d} -50 -88 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=clk dir=in}
L 4 -60 -50 -80 -50 {}
T {clk} -50 -58 0 0 0.15 0.15 {}
B 5 77.5 -82.5 82.5 -77.5 {name=q dir=out}
L 4 60 -80 80 -80 {}
T {q} 40 -88 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=vdd dir=inout}
L 4 60 -50 80 -50 {}
T {vdd} 30 -58 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vss dir=inout}
L 4 60 -20 80 -20 {}
T {vss} 30 -28 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 -125 0 0 0.2 0.2 {}
