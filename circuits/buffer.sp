* ratstrobe strobe buffer

.subckt buffer vdd vss in out
* 8 fins a side: fanout of about 3.5 into the output stage
Nn1 mid in vss vss nmos_slvt nfin=8 l=20n
Np1 mid in vdd vdd pmos_slvt nfin=8 l=20n
* 28 fins a side: 10.3 fF with 20 to 80 % edges near the clock's, so the dummy path's input stage sees
* the same slew as the clock's and adds no offset
Nn2 out mid vss vss nmos_slvt nfin=28 l=20n
Np2 out mid vdd vdd pmos_slvt nfin=28 l=20n
C1 mid vss {cwire}
.ends
