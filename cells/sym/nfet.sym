v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=nmos
format="tcleval(@spiceprefix@name @pinlist nmos_lvt l=@l nfin=@nfin nf=@nf asej=[expr ( @nf / 2 + 1 ) * @nfin * 918 ]e-18 adej=[expr ( ( @nf + 1 ) / 2 ) * @nfin * 918 ]e-18 psej=[expr ( @nf / 2 + 1 ) * ( @nfin * 54 + 68 ) ]e-9 pdej=[expr ( ( @nf + 1 ) / 2 ) * ( @nfin * 54 + 68 ) ]e-9 )"
junctions="Each source or drain region is nfin x 27 nm wide (the kit fin pitch) and 34 nm long (the 54 nm gate pitch less the 20 nm gate), so it has nfin x 918 nm2 of area and 2 x (27 nfin + 34) nm of perimeter. The tcleval is needed because xschem drops braces in a format. nf fingers share their inner regions, so a device has nf/2 + 1 sources and (nf + 1)/2 drains, and the values are totals for the instance. The junction sits under the whole region, which is an estimate until the cell is drawn."
template="name=N1 l=20n nfin=4 nf=1"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
L 4 5 -5 10 0 {}
L 4 5 5 10 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -17.5 0 0 0.2 0.2 {}
T {nfin=@nfin nf=@nf} 25 5 0 0 0.2 0.2 {}
