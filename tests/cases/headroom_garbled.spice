* a CML stage whose second input device lost its nodes

.subckt cml inp inn outp outn ib vdd vss
R1 vdd outp {300*rspread} m=1
R2 vdd outn {300*rspread} m=1
N1 outn inp tail vss nmos_lvt l=20n nfin=4 nf=8
N2 outp inn nmos_lvt l=20n nfin=4 nf=8
N3 tail ib vss vss nmos_lvt l=20n nfin=4 nf=8
N4 ib ib vss vss nmos_lvt l=20n nfin=4 nf=1
.ends
