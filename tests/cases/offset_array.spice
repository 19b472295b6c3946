* unit cells in an instance array, inside a cell placed twice, for the offset bench's flattener
.subckt unit out gate vss nfin=2
N1 out gate mid vss nmos_lvt l=20n nfin={nfin} nf=1
R1 mid vss {1k*rspread} m=1
Cwire0 mid vss {cwire}
.ends
.subckt bank out gate vdd vss
x1[3] out gate vss unit
x1[2] out gate vss unit
x1[1] out gate vss unit nfin=4
x1[0] out gate vss unit
Rload vdd out {2k*rspread} m=1
.ends
