* ratstrobe strobe buffer

.subckt buffer vdd vss in out
* 48 fins lvt, as a line inverter's pmos, so the last inverter sees the load of the others. 9 fins slvt: a
* weaker pull-down than an inverter's 36 with its helper, which ends the last ramp about where an inverter
* ends its neighbour's, and holds the strobe within 0.5 points of 50 % at codes 0 and 63
Nn1 mid in vss vss nmos_slvt nfin=9 l=20n
Np1 mid in vdd vdd pmos_lvt nfin=48 l=20n
* 8 fins a side, two stages: restore the first stage's slow edge and keep the polarity, then drive the
* output stage at a fanout of about 2
Nn2 mid2 mid vss vss nmos_slvt nfin=8 l=20n
Np2 mid2 mid vdd vdd pmos_slvt nfin=8 l=20n
Nn3 mid3 mid2 vss vss nmos_slvt nfin=8 l=20n
Np3 mid3 mid2 vdd vdd pmos_slvt nfin=8 l=20n
* 17 fins a side: 10.3 fF with 20 to 80 % edges equal to the clock's at its port, which the line's input
* loads, so that the selector's strobe input switches as its clock input does and adds no offset
Nn4 out mid3 vss vss nmos_slvt nfin=17 l=20n
Np4 out mid3 vdd vdd pmos_slvt nfin=17 l=20n
C1 mid vss {cwire}
C2 mid2 vss {cwire}
C3 mid3 vss {cwire}
.ends
