* ratstrobe strobe buffer

.subckt buffer vdd vss in out
* 2 fins a side: loads the last line stage no more than a line stage does
Nn1 mid in vss vss nmos_slvt nfin=2 l=20n
Np1 mid in vdd vdd pmos_slvt nfin=2 l=20n
* 5 fins a side: drives 10.3 fF with 20 to 80 % edges of about 25 ps
Nn2 out mid vss vss nmos_slvt nfin=5 l=20n
Np2 out mid vdd vdd pmos_slvt nfin=5 l=20n
C1 mid vss {cwire}
.ends
