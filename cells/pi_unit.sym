v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=x dir=in}
L 4 -60 -100 -80 -100 {}
T {x} -50 -108 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=y dir=in}
L 4 -60 -70 -80 -70 {}
T {y} -50 -78 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=z dir=in}
L 4 -60 -40 -80 -40 {}
T {z} -50 -48 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=xb dir=in}
L 4 -60 -10 -80 -10 {}
T {xb} -50 -18 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=yb dir=in}
L 4 -60 20 -80 20 {}
T {yb} -50 12 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=zb dir=in}
L 4 -60 50 -80 50 {}
T {zb} -50 42 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=bias dir=in}
L 4 -60 80 -80 80 {}
T {bias} -50 72 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=qtail dir=inout}
L 4 60 -100 80 -100 {}
T {qtail} 20 -108 0 0 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=itail dir=inout}
L 4 60 -70 80 -70 {}
T {itail} 20 -78 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vss dir=inout}
L 4 60 80 80 80 {}
T {vss} 20 72 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 -145 0 0 0.2 0.2 {}
