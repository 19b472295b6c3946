* two CML stages on degenerated tail mirrors, a steered current unit and a gated switch

.subckt cml inp inn outp outn ib pd vdd vss
R1 vdd outp {300*rspread} m=1
R2 vdd outn {300*rspread} m=1
N1 outn inp tail vss nmos_lvt l=20n nfin=4 nf=8
N2 outp inn tail vss nmos_lvt l=20n nfin=4 nf=8
N3 tail ib tail_s vss nmos_lvt l=20n nfin=4 nf=8
R3 tail_s vss {500*rspread} m=1
N4 ib ib ref_s vss nmos_lvt l=20n nfin=4 nf=1
R4 ref_s vss {4000*rspread} m=1
N5 ib pd vss vss nmos_lvt l=20n nfin=1 nf=1
.ends

.subckt chain inp inn outp outn ib1 ib2 code pd vdd vss
x1 inp inn midp midn ib1 pd vdd vss cml
x2 midp midn outp outn ib2 pd vdd vss cml

* code inverter
N10 codeb code vdd vdd pmos_lvt l=20n nfin=1 nf=1
N11 codeb code vss vss nmos_lvt l=20n nfin=1 nf=1

* unit steered onto the first stage's loads by the code
N12 unit ib1 unit_s vss nmos_lvt l=20n nfin=2 nf=1
R12 unit_s vss {4000*rspread} m=1
N13 midp code unit vss nmos_lvt l=20n nfin=2 nf=1
N14 midn codeb unit vss nmos_lvt l=20n nfin=2 nf=1

* stacked diode, as in a constant-gm core, is no reference
N20 core core core_mid vss nmos_lvt l=20n nfin=2 nf=1
N21 core_mid core vss vss nmos_lvt l=20n nfin=2 nf=1
N22 spare core vss vss nmos_lvt l=20n nfin=2 nf=1
R22 vdd spare {10k*rspread} m=1
Cw1 midp vss {cwire}
Cw2 midn vss {cwire}
.ends
